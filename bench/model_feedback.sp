model block run: rf and cf of the feedback network and the noise current of its resistors

.include circuit/feedback.spice

* both inputs and outputs at ac ground, the inputs through sense sources
vsensep inp 0 dc 0 ac 1
vsensen inn 0 dc 0 ac 0
xfeedback inp inn 0 0 0 feedback

* half the differential resistor current, as a noiseless voltage
hcurrentp currentp 0 vsensep 0.5
hcurrentn currentn 0 vsensen 0.5

.control
ac lin 1 1e6 1e6
let admittance = -i(vsensep)
let rf_ohm = 1/real(admittance)
let cf_pf = 1e12*imag(admittance)/(2*pi*1e6)
echo "rf_ohm = $&rf_ohm"
echo "cf_pf = $&cf_pf"
noise v(currentp, currentn) vsensep dec 20 1e3 1e8
setplot previous
wrdata feedback_noise.txt onoise_spectrum
.endc
.end
