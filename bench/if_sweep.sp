tinsel-iq whole demodulator, conversion gain at eight IFs from one multitone transient

.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/tinsel_iq.spice

* every IF is a whole number of cycles in the 1 us window after 50 ns of settling,
* so each tone reads apart from the others; the post step holds the same list
.param settle=50n window=1u
.param vrf=1m
.param if1=1e6 if2=2e6 if3=5e6 if4=10e6 if5=20e6 if6=50e6 if7=100e6 if8=200e6

* supply and host reference
vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf from 200 ohm differential, one tone at flo + each IF, phases spread to keep the crest low
vrfp1 rfsp1 0 sin(0 {vrf/2} {flo+if1} 0 0 0)
vrfp2 rfsp2 rfsp1 sin(0 {vrf/2} {flo+if2} 0 0 45)
vrfp3 rfsp3 rfsp2 sin(0 {vrf/2} {flo+if3} 0 0 135)
vrfp4 rfsp4 rfsp3 sin(0 {vrf/2} {flo+if4} 0 0 270)
vrfp5 rfsp5 rfsp4 sin(0 {vrf/2} {flo+if5} 0 0 90)
vrfp6 rfsp6 rfsp5 sin(0 {vrf/2} {flo+if6} 0 0 315)
vrfp7 rfsp7 rfsp6 sin(0 {vrf/2} {flo+if7} 0 0 180)
vrfp8 rfsp rfsp7 sin(0 {vrf/2} {flo+if8} 0 0 225)
vrfn1 rfsn1 0 sin(0 {-vrf/2} {flo+if1} 0 0 0)
vrfn2 rfsn2 rfsn1 sin(0 {-vrf/2} {flo+if2} 0 0 45)
vrfn3 rfsn3 rfsn2 sin(0 {-vrf/2} {flo+if3} 0 0 135)
vrfn4 rfsn4 rfsn3 sin(0 {-vrf/2} {flo+if4} 0 0 270)
vrfn5 rfsn5 rfsn4 sin(0 {-vrf/2} {flo+if5} 0 0 90)
vrfn6 rfsn6 rfsn5 sin(0 {-vrf/2} {flo+if6} 0 0 315)
vrfn7 rfsn7 rfsn6 sin(0 {-vrf/2} {flo+if7} 0 0 180)
vrfn8 rfsn rfsn7 sin(0 {-vrf/2} {flo+if8} 0 0 225)
rsp rfsp rfp 100
rsn rfsn rfn 100

* 2flo from 50 ohm a side, 25 ps edges
vlop losp 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vlon losn 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rlop losp lo2p 50
rlon losn lo2n 50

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

.save v(vdd) v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn) i(vdd)
* the demod bench's step limit, which it checked against 5 ps at tt
.tran 5p {settle+window} 0 10p

.control
run
let rf = v(rfp)-v(rfn)
let out_i = v(outip)-v(outin)
let out_q = v(outqp)-v(outqn)
linearize rf out_i out_q
wrdata if_sweep.txt rf out_i out_q
.endc
.end
