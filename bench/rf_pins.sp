tinsel-iq input impedance at the rf pins and the part of the source emf that reaches them

.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/tinsel_iq.spice

.param fif=10e6
.param vrf=2m

vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf from 200 ohm differential as in demod, with 1 V of differential emf for .ac
vrfp rfsp 0 sin(0 {vrf/2} {flo+fif}) ac 0.5
vrfn rfsn 0 sin(0 {-vrf/2} {flo+fif}) ac 0.5 180
rsp rfsp rfp 100
rsn rfsn rfn 100

* 2flo from 50 ohm a side, 25 ps edges; .ac sees it stopped with lo2p low and lo2n high
vlop losp 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vlon losn 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rlop losp lo2p 50
rlon losn lo2n 50

* control nets at the control block's reset values: lo_hold, pre_on, mux_div2, mux_div4
xdut rfp rfn lo2p lo2n ibias 0 0 vdd 0 outip outin outqp outqn vdd 0 tinsel_iq

cip outip 0 2p
rip outip 0 10k
cin outin 0 2p
rin outin 0 10k
cqp outqp 0 2p
rqp outqp 0 10k
cqn outqn 0 2p
rqn outqn 0 10k

.save v(rfp) v(rfn) v(rfsp) v(rfsn) v(outip) v(outin) v(outqp) v(outqn)
.csparam frf={flo+fif}

.control
* lo stopped, every switch gate at the replica bias
ac lin 1 $&frf $&frf
let vpin = v(rfp) - v(rfn)
let ipin = (v(rfsp) - v(rfp) - v(rfsn) + v(rfn))/200
let zin = vpin/ipin
let yin = 1/zin
let zin_re = real(zin)
let zin_im = imag(zin)
let rin_par = 1/real(yin)
let cin_par = imag(yin)/(2*pi*real(frequency))*1e15
let pin_emf = db(vpin)
echo "zin_re_stopped_ohm = $&zin_re"
echo "zin_im_stopped_ohm = $&zin_im"
echo "rin_par_stopped_ohm = $&rin_par"
echo "cin_par_stopped_ff = $&cin_par"
echo "pin_emf_stopped_db = $&pin_emf"

* lo running, as in demod; rf_pins_post measures the tones over the last 100 ns
tran 5p 150n 0 10p
let emf = v(rfsp) - v(rfsn)
let rf = v(rfp) - v(rfn)
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
linearize emf rf out_i out_q
wrdata rf_pins.txt emf rf out_i out_q
.endc
.end
