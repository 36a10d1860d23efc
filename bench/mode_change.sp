tinsel-iq whole demodulator with the control block acting, div4 changed both ways and a reset in divide-by-four mode

.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/tinsel_iq.spice
* the control block's synthesized netlist under Icarus (make cosim writes it)
.include build/cosim/control_cosim.inc

.param fif=50e6
.param vrf=2m
.param tclk=20n

* supply and host reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 50u

* Two rf tones from 200 ohm differential, one at each mode's LO plus fif.
* lo2p/lo2n stay at 2flo, so the divide-by-four mode runs at flo/2.
vrfp rfsp tonep sin(0 {vrf/2} {flo+fif})
vrfp4 tonep 0 sin(0 {vrf/2} {flo/2+fif})
vrfn rfsn tonen sin(0 {-vrf/2} {flo+fif})
vrfn4 tonen 0 sin(0 {-vrf/2} {flo/2+fif})
rsp rfsp rfp 100
rsn rfsn rfn 100

* 2flo from 50 ohm a side, 25 ps edges
vlop losp 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vlon losn 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rlop losp lo2p 50
rlon losn lo2n 50

* Control clock at 50 MHz. Reset is released at 15 ns with div4 already high,
* div4 falls at 185 ns and rises at 305 ns, and reset comes back at 440 ns in
* divide-by-four mode. lo_hold is then high over 111-191 ns, 231-311 ns and
* 351-431 ns.
vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n {tclk/2 - 0.1n} {tclk})
vrst rst_n 0 pwl(0 0 15n 0 15.1n {vdd} 440n {vdd} 440.1n 0)
vdiv4 div4 0 pwl(0 {vdd} 185n {vdd} 185.1n 0 305n 0 305.1n {vdd})
xcontrol clk rst_n div4 lo_hold pre_on mux_div2 mux_div4 vdd vss control_cosim

xdut rfp rfn lo2p lo2n ibias lo_hold pre_on mux_div2 mux_div4 outip outin outqp outqn vdd 0 tinsel_iq

* output loads
cip outip 0 2p
rip outip 0 10k
cin outin 0 2p
rin outin 0 10k
cqp outqp 0 2p
rqp outqp 0 10k
cqn outqn 0 2p
rqn outqn 0 10k

* Steps up to 20 ps, and reltol as in the demod bench.
.options reltol=3e-3
.tran 10p 475n 0 20p

.control
save v(outip) v(outin) v(lo_hold) v(pre_on) v(mux_div2) v(mux_div4) v(xdut.ip) v(xdut.in)
save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
save v(xdut.xcore.gmip) v(xdut.xcore.gmin) v(xdut.xcore.gmqp) v(xdut.xcore.gmqn)
save v(xdut.bbip) v(xdut.bbin) v(xdut.bbqp) v(xdut.bbqn)
run

* largest gate-source voltage of any switch over the whole run, the source
* being the lower of a switch's two channel ends
let vgs_ip_p = v(xdut.loip) - (v(xdut.xcore.gmip) + v(xdut.bbip) - abs(v(xdut.xcore.gmip) - v(xdut.bbip)))/2
let vgs_ip_n = v(xdut.loip) - (v(xdut.xcore.gmin) + v(xdut.bbin) - abs(v(xdut.xcore.gmin) - v(xdut.bbin)))/2
let vgs_in_p = v(xdut.loin) - (v(xdut.xcore.gmip) + v(xdut.bbin) - abs(v(xdut.xcore.gmip) - v(xdut.bbin)))/2
let vgs_in_n = v(xdut.loin) - (v(xdut.xcore.gmin) + v(xdut.bbip) - abs(v(xdut.xcore.gmin) - v(xdut.bbip)))/2
let vgs_qp_p = v(xdut.loqp) - (v(xdut.xcore.gmqp) + v(xdut.bbqp) - abs(v(xdut.xcore.gmqp) - v(xdut.bbqp)))/2
let vgs_qp_n = v(xdut.loqp) - (v(xdut.xcore.gmqn) + v(xdut.bbqn) - abs(v(xdut.xcore.gmqn) - v(xdut.bbqn)))/2
let vgs_qn_p = v(xdut.loqn) - (v(xdut.xcore.gmqp) + v(xdut.bbqn) - abs(v(xdut.xcore.gmqp) - v(xdut.bbqn)))/2
let vgs_qn_n = v(xdut.loqn) - (v(xdut.xcore.gmqn) + v(xdut.bbqp) - abs(v(xdut.xcore.gmqn) - v(xdut.bbqp)))/2
let vgs_max_v = vecmax(vgs_ip_p)
let top = vecmax(vgs_ip_n)
let vgs_max_v = (vgs_max_v + top + abs(vgs_max_v - top))/2
let top = vecmax(vgs_in_p)
let vgs_max_v = (vgs_max_v + top + abs(vgs_max_v - top))/2
let top = vecmax(vgs_in_n)
let vgs_max_v = (vgs_max_v + top + abs(vgs_max_v - top))/2
let top = vecmax(vgs_qp_p)
let vgs_max_v = (vgs_max_v + top + abs(vgs_max_v - top))/2
let top = vecmax(vgs_qp_n)
let vgs_max_v = (vgs_max_v + top + abs(vgs_max_v - top))/2
let top = vecmax(vgs_qn_p)
let vgs_max_v = (vgs_max_v + top + abs(vgs_max_v - top))/2
let top = vecmax(vgs_qn_n)
let vgs_max_v = (vgs_max_v + top + abs(vgs_max_v - top))/2

* the control block's sequence as it reached the chain
meas tran hold_a when v(lo_hold)=0.6 rise=1
meas tran hold_b when v(lo_hold)=0.6 rise=2
meas tran hold_c when v(lo_hold)=0.6 rise=3
meas tran release_a when v(lo_hold)=0.6 fall=1
meas tran release_b when v(lo_hold)=0.6 fall=2
meas tran release_c when v(lo_hold)=0.6 fall=3
meas tran reset_step when v(mux_div4)=0.6 fall=2

* The divider's I output 1 ns into each stop, whose sign is the state that
* it holds before the quench takes both outputs down.
let divider_i = v(xdut.ip) - v(xdut.in)
meas tran stop_a_v find divider_i at=112.2n
meas tran stop_b_v find divider_i at=232.2n
meas tran stop_c_v find divider_i at=352.2n
let stop_states = 1
let product_ab = stop_a_v*stop_b_v
let product_ac = stop_a_v*stop_c_v
if product_ab lt 0
  let stop_states = 2
end
if product_ac lt 0
  let stop_states = 2
end

* I gate at rest over 5 ns that end a ns before each release, peak to peak
meas tran rest_ip_a pp v(xdut.loip) from=185n to=190n
meas tran rest_ip_b pp v(xdut.loip) from=305n to=310n
meas tran rest_ip_c pp v(xdut.loip) from=425n to=430n
let rest_gate_v = (rest_ip_a + rest_ip_b + abs(rest_ip_a - rest_ip_b))/2
let rest_gate_v = (rest_gate_v + rest_ip_c + abs(rest_gate_v - rest_ip_c))/2

* I output at fif over one IF period: before the first change, after each
* restart and after the reset
let out_i = v(outip) - v(outin)
let out_cos = out_i*cos(2*pi*50e6*time)
let out_sin = out_i*sin(2*pi*50e6*time)
meas tran ca integ out_cos from=85n to=105n
meas tran sa integ out_sin from=85n to=105n
meas tran cb integ out_cos from=200n to=220n
meas tran sb integ out_sin from=200n to=220n
meas tran cc integ out_cos from=322n to=342n
meas tran sc integ out_sin from=322n to=342n
meas tran cd integ out_cos from=452n to=472n
meas tran sd integ out_sin from=452n to=472n
let if_div2_mv = 2e3*sqrt(ca*ca + sa*sa)/20e-9
let if_div4_mv = 2e3*sqrt(cb*cb + sb*sb)/20e-9
let if_div2_again_mv = 2e3*sqrt(cc*cc + sc*sc)/20e-9
let if_reset_mv = 2e3*sqrt(cd*cd + sd*sd)/20e-9

let hold_a_ns = hold_a*1e9
let hold_b_ns = hold_b*1e9
let hold_c_ns = hold_c*1e9
let release_a_ns = release_a*1e9
let release_b_ns = release_b*1e9
let release_c_ns = release_c*1e9
let reset_step_ns = reset_step*1e9
print vgs_max_v stop_states stop_a_v stop_b_v stop_c_v rest_gate_v
print if_div2_mv if_div4_mv if_div2_again_mv if_reset_mv
print hold_a_ns release_a_ns hold_b_ns release_b_ns hold_c_ns release_c_ns reset_step_ns

* waveforms for the datasheet's picture
let gate_i = v(xdut.loip) - v(xdut.loin)
wrdata mode_change.txt v(xdut.loip) v(xdut.loin) gate_i v(lo_hold) v(pre_on) out_i divider_i
.endc

.end
