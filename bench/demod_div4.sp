tinsel-iq whole demodulator in divide-by-four mode, conversion gain and I/Q phase at 10 MHz IF

.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/tinsel_iq.spice

.param fif=10e6
.param vrf=2m

* supply and host reference
vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf from 200 ohm differential, flo + 10 MHz
vrfp rfsp 0 sin(0 {vrf/2} {flo+fif})
vrfn rfsn 0 sin(0 {-vrf/2} {flo+fif})
rsp rfsp rfp 100
rsn rfsn rfn 100

* 4flo from 50 ohm a side, 25 ps edges. The square is written out as the
* pulse it stands for, high from the start of its rise for half a period,
* because a pulse source cuts the step at each of its corners and took 1.6
* times the iterations for the same figures.
blop losp 0 v = {vdd}*min(1, max(0, min((time - floor(time*4*{flo})/(4*{flo}))/25p,
+ (0.125/{flo} + 25p - (time - floor(time*4*{flo})/(4*{flo})))/25p)))
blon losn 0 v = {vdd} - v(losp)
rlop losp lo2p 50
rlon losn lo2n 50

* control nets in divide-by-four mode: lo_hold, pre_on, mux_div2, mux_div4
xdut rfp rfn lo2p lo2n ibias 0 vdd 0 vdd outip outin outqp outqn vdd 0 tinsel_iq

* output loads
cip outip 0 2p
rip outip 0 10k
cin outin 0 2p
rin outin 0 10k
cqp outqp 0 2p
rqp outqp 0 10k
cqn outqn 0 2p
rqn outqn 0 10k

.save v(vdd) v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn) i(vdd)
* Steps up to 15 ps at reltol 3e-3 take 0.8 of the iterations of 10 ps at
* reltol 1e-3, and moved the gain by under 0.02 dB and the power by under
* 0.02 mW at tt, ss_cold and ss_hot. 20 ps moved the gain by 0.03 dB at ss_hot
* with bcs passives, and 10 ps against 5 ps moved it by 0.02 dB at tt.
.options reltol=3e-3
.tran 5p 150n 0 15p

.control
run
let power = -i(vdd)*v(vdd)
let cm = (v(outip)+v(outin)+v(outqp)+v(outqn))/4
meas tran power_avg avg power from=50n to=150n
meas tran cm_avg avg cm from=50n to=150n
let power_mw = power_avg*1e3
let vout_cm = cm_avg
print power_mw vout_cm
let rf = v(rfp)-v(rfn)
let out_i = v(outip)-v(outin)
let out_q = v(outqp)-v(outqn)
linearize rf out_i out_q
wrdata demod.txt rf out_i out_q
.endc
.end
