model block run: op-amp open-loop gain and input noise spectrum at unity feedback

.include circuit/opamp.spice

.param dmv=0 dmi=0 noisy=0

vsupply vdd 0 {vdd}
vreference vcm 0 {0.3*vdd}

* unity feedback broken at the outputs, noise source in series with inp
iload 0 ibnload 50u
itail ibptail 0 50u
iout ibpout 0 50u
xamp inp inn ap an bp bn vcm ibnload ibptail ibpout vdd 0 opamp
vzp bp ap dc 0 ac {0.5*dmv}
vzn bn an dc 0 ac {0.5*dmv} {180*dmv}
izp 0 bp dc 0 ac {0.5*dmi}
izn 0 bn dc 0 ac {0.5*dmi} {180*dmi}
vnoise inp bn dc 0 ac {noisy}
vunity inn bp dc 0
cloadp bp 0 2p
rloadp bp 0 10k
cloadn bn 0 2p
rloadn bn 0 10k

* open loop above 1 kHz, differential drive for the input admittance
* Unity feedback through 1 GH holds the operating point, which open loop leaves to the transient fallback.
iloado 0 ibnloado 50u
itailo ibptailo 0 50u
iouto ibpouto 0 50u
xampo inpo inno apo ano apo ano vcm ibnloado ibptailo ibpouto vdd 0 opamp
lholdp ano inpo 1e9
lholdn apo inno 1e9
cdrivep inpo drivep 1
cdriven inno driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
cloadpo apo 0 2p
rloadpo apo 0 10k
cloadno ano 0 2p
rloadno ano 0 10k

.control
* middlebrook double injection, voltage then current
alterparam dmv=1
reset
ac dec 20 1e3 1e9
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 1e3 1e9
alterparam dmi=0
let tv = -(ac1.v(ap)-ac1.v(an))/(ac1.v(bp)-ac1.v(bn))
let ia = ac2.i(vzp)-ac2.i(vzn)
let ti = ia/(1-ia)
let gain = (tv*ti-1)/(tv+ti+2)
let gain_re = real(gain)
let gain_im = imag(gain)
let admittance = -ac1.i(vdrivep)/0.5
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
wrdata opamp_gain.txt gain_re gain_im admittance_re admittance_im

alterparam noisy=1
reset
noise v(bp, bn) vnoise dec 20 1e3 1e8
setplot previous
wrdata opamp_noise.txt inoise_spectrum
.endc
.end
