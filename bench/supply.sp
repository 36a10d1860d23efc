tinsel-iq supply current by block, stimulus for the supply command

* The command writes tinsel_iq_supplies, the top level with the vdd pin of every instance on a
* port of its own, puts each on a 0 V source from vdd, and adds the run.
vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf from 200 ohm differential, flo + 10 MHz
vrfp rfsp 0 sin(0 1m {flo+10e6})
vrfn rfsn 0 sin(0 -1m {flo+10e6})
rsp rfsp rfp 100
rsn rfsn rfn 100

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
.end
