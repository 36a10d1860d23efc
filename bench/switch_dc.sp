tinsel-iq switch dc current, stimulus for the switch_dc command

* the command adds the models, the cells, the probes and the transient
vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf pins held by the 200 ohm source, no tone
rsp rfp 0 100
rsn rfn 0 100

* 2flo written out as the pulse it stands for (0 to vdd, 25 ps edges, high from
* the start of its rise for half a period), because a pulse source cuts the
* step at each of its corners and took 1.7 times the iterations
blop losp 0 v = {vdd}*min(1, max(0, min((time - floor(time*2*{flo})/(2*{flo}))/25p,
+ (0.25/{flo} + 25p - (time - floor(time*2*{flo})/(2*{flo})))/25p)))
blon losn 0 v = {vdd} - v(losp)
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
