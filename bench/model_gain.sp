model_gain: whole demodulator, rf at flo + 10 MHz and a 5 MHz tone in series with one op-amp input

.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/tinsel_iq.spice

.param fif=10e6
.param vrf=2m
.param vtone=1m
.param ftone=5e6
.csparam vtone={vtone}

* supply and host reference
vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf from 200 ohm differential, flo + 10 MHz
vrfp rfsp 0 sin(0 {vrf/2} {flo+fif})
vrfn rfsn 0 sin(0 {-vrf/2} {flo+fif})
rsp rfsp rfp 100
rsn rfsn rfn 100

* 2flo from 50 ohm a side, 25 ps edges
vlop losp 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vlon losn 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rlop losp lo2p 50
rlon losn lo2n 50

* the top level with vtone in series with the i op-amp's positive input
* control nets at the control block's reset values: lo_hold, pre_on, mux_div2, mux_div4
xdut rfp rfn lo2p lo2n ibias 0 0 vdd 0 outip outin outqp outqn vdd 0 tinsel_iq

* output loads
cip outip 0 2p
rip outip 0 10k
cin outin 0 2p
rin outin 0 10k
cqp outqp 0 2p
rqp outqp 0 10k
cqn outqn 0 2p
rqn outqn 0 10k

.save v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn)
* one 5 MHz period after 50 ns of settling, so both tones are coherent in the window
* reltol 3e-3 takes 0.86 of the iterations of 1e-3, and moved the gain by under
* 0.003 dB and the tone's gain by 0.12 % at tt and ss_cold. Steps up to 15 ps
* moved the tone's gain by 0.6 % at tt, and 20 ps the gain by 0.05 dB at ss_cold.
.options reltol=3e-3
.tran 5p 250n 0 10p

.control
run
echo "vtone = $&vtone"
let rf = v(rfp)-v(rfn)
let out_i = v(outip)-v(outin)
let out_q = v(outqp)-v(outqn)
linearize rf out_i out_q
wrdata model_gain.txt rf out_i out_q
.endc
.end
