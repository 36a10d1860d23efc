tinsel-iq power-up of the common-mode loops, with 2flo running and stopped

.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/tinsel_iq.spice

.param running=1
.param fclk=1.4e9
.param tramp=50n

* supply ramped from 0 V, host reference follows it
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd ibias pwl(0 0 {tramp} 50u)

* rf pins held by the source resistance
rsp rfp 0 100
rsn rfn 0 100

* 2flo at the slowest clock of the range, or stopped. A stopped clock starts
* after the run, so that its edges set no breakpoints: they held every step
* under 100 ps and took three times the steps of a run without them.
.param tclock={running > 0 ? tramp : 1}
vlop losp 0 pulse(0 {running*vdd} {tclock} 25p 25p {0.5/fclk-25p} {1/fclk})
vlon losn 0 pulse({running*vdd} 0 {tclock} 25p 25p {0.5/fclk-25p} {1/fclk})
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

.save v(xdut.vcm) v(outip) v(outin) v(outqp) v(outqn)
.save v(xdut.xcore.gmip) v(xdut.xcore.gmin) v(xdut.xcore.gmqp) v(xdut.xcore.gmqn)
* steps up to 100 ps: at tt a 20 ps limit gave the same settling to 0.1 ns
* reltol 3e-3 takes two thirds of the steps of 1e-3 while 2flo runs, and moved
* the settling by under 0.5 ns at tt and ss_hot
.options reltol=3e-3
.tran 20p 700n 0 100p

.control
run
let tia_i = (v(outip)+v(outin))/2 - v(xdut.vcm)
let tia_q = (v(outqp)+v(outqn))/2 - v(xdut.vcm)
let gm_i = (v(xdut.xcore.gmip)+v(xdut.xcore.gmin))/2 - v(xdut.vcm)
let gm_q = (v(xdut.xcore.gmqp)+v(xdut.xcore.gmqn))/2 - v(xdut.vcm)
wrdata powerup_running.txt tia_i tia_q gm_i gm_q

alterparam running=0
reset
run
let tia_i = (v(outip)+v(outin))/2 - v(xdut.vcm)
let tia_q = (v(outqp)+v(outqn))/2 - v(xdut.vcm)
let gm_i = (v(xdut.xcore.gmip)+v(xdut.xcore.gmin))/2 - v(xdut.vcm)
let gm_q = (v(xdut.xcore.gmqp)+v(xdut.xcore.gmqn))/2 - v(xdut.vcm)
wrdata powerup_stopped.txt tia_i tia_q gm_i gm_q
.endc
.end
