Control block, synthesized netlist under Icarus through d_cosim, one div4 change each way
* build the include first: python3 -m tinsel_iq.cosim (make cosim), which writes build/cosim

.include ../build/cosim/control_cosim.inc

.param supply=1.2
vdd vdd 0 {supply}
vss vss 0 0

* 50 MHz clock, reset released between edges, div4 up at 205 ns and down at 605 ns
vclk clk 0 pulse(0 {supply} 10n 0.1n 0.1n 9.9n 20n)
vrst rst_n 0 pwl(0 0 55n 0 55.1n {supply})
vdiv4 div4 0 pwl(0 0 205n 0 205.1n {supply} 605n {supply} 605.1n 0)

xcontrol clk rst_n div4 lo_hold pre_on mux_div2 mux_div4 vdd vss control_cosim

* gate loads of the LO chain
clo_hold lo_hold 0 20f
cpre_on pre_on 0 20f
cmux_div2 mux_div2 0 20f
cmux_div4 mux_div4 0 20f

.control
save clk rst_n div4 lo_hold pre_on mux_div2 mux_div4
tran 0.1n 1u

* div4 up: stop, prescaler on, div4 path on
meas tran up_to_hold trig v(div4) val=0.6 rise=1 targ v(lo_hold) val=0.6 rise=1
meas tran up_hold_width trig v(lo_hold) val=0.6 rise=1 targ v(lo_hold) val=0.6 fall=1
meas tran up_hold_to_div2_off trig v(lo_hold) val=0.6 rise=1 targ v(mux_div2) val=0.6 fall=1
meas tran up_hold_to_pre_on trig v(lo_hold) val=0.6 rise=1 targ v(pre_on) val=0.6 rise=1
meas tran up_pre_on_to_div4_on trig v(pre_on) val=0.6 rise=1 targ v(mux_div4) val=0.6 rise=1
meas tran up_release_to_div4_on trig v(lo_hold) val=0.6 fall=1 targ v(mux_div4) val=0.6 rise=1

* div4 down: stop, prescaler off, div2 path on
meas tran down_to_hold trig v(div4) val=0.6 fall=1 targ v(lo_hold) val=0.6 rise=1 td=600n
meas tran down_hold_width trig v(lo_hold) val=0.6 rise=1 td=600n targ v(lo_hold) val=0.6 fall=1 td=600n
meas tran down_hold_to_div4_off trig v(lo_hold) val=0.6 rise=1 td=600n targ v(mux_div4) val=0.6 fall=1 td=600n
meas tran down_hold_to_pre_off trig v(lo_hold) val=0.6 rise=1 td=600n targ v(pre_on) val=0.6 fall=1 td=600n
meas tran down_release_to_div2_on trig v(lo_hold) val=0.6 fall=1 td=600n targ v(mux_div2) val=0.6 rise=1 td=600n

* under reset, and both paths never on at once
meas tran reset_lo_hold find v(lo_hold) at=40n
meas tran reset_mux_div2 find v(mux_div2) at=40n
let lower_mux = (v(mux_div2) + v(mux_div4) - abs(v(mux_div2) - v(mux_div4))) / 2
meas tran mux_overlap max lower_mux

foreach name up_to_hold up_hold_width up_hold_to_div2_off up_hold_to_pre_on up_pre_on_to_div4_on up_release_to_div4_on down_to_hold down_hold_width down_hold_to_div4_off down_hold_to_pre_off down_release_to_div2_on
  let value = $name * 1e9
  echo "{$name}_ns = $&value"
end
echo "reset_lo_hold_v = $&reset_lo_hold"
echo "reset_mux_div2_v = $&reset_mux_div2"
echo "mux_overlap_v = $&mux_overlap"
.endc

.end
