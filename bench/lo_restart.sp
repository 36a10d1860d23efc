lo_restart: lo chain into the core, 2flo stopped and restarted
.param flo=2.4e9
.param period='0.5/flo'
.param run1='96*period' stop='96*period' run='39*period' last='48*period'
.param tstopa='run1 + 0.25*period'
.param tstarta='tstopa + stop'
.param tstopb='tstarta + run'
.param tstartb='tstopb + stop'
.param tstopc='tstartb + run + 0.5*period'
.param tstartc='tstopc + stop'
.param tstop='tstartc + last'

.include circuit/bias.spice
.include circuit/replica.spice
.include circuit/rf_input.spice
.include circuit/core.spice
.include circuit/gm_cmfb.spice
.include circuit/level_converter.spice
.include circuit/cml_latch.spice
.include circuit/divider.spice
.include circuit/prescaler.spice
.include circuit/lo_driver.spice

* supplies and host reference
vsupply vdd 0 {vdd}
vvss vss 0 0
vsupplybias vddbias 0 {vdd}
ihost vddbias ibias 50u

* bias block and replica as the top level connects them, on their own supply
xbias ibias vcm ibnrfgate ibnrftail ibngmi ibngmq ibncmfbi ibncmfbq ibnreplica ibnlevel ibndivider
+ ibnloadi ibnloadq ibpcmfbi ibpcmfbq ibptaili ibptailq ibpouti ibpoutq vddbias vss bias
xreplica vcm vgate ibnreplica vddbias vss replica

* 2flo from 50 ohm a side, 25 ps edges, stopped three times: twice held high
* after an odd number of cycles apart, so that the divider and every driver
* rest once in each state, and once held low
vsquare square 0 pulse(0 1 0 25p 25p {0.5*period - 25p} {period})
venable enable 0 pwl(0 1 {tstopa} 1 {tstopa + 25p} 0 {tstarta} 0 {tstarta + 25p} 1
+ {tstopb} 1 {tstopb + 25p} 0 {tstartb} 0 {tstartb + 25p} 1
+ {tstopc} 1 {tstopc + 25p} 0 {tstartc} 0 {tstartc + 25p} 1)
vheld held 0 pwl(0 1 {tstartb + 1n} 1 {tstartb + 1n + 25p} 0)
blo2p sourcep 0 v = {vdd}*(v(square)*v(enable) + v(held)*(1 - v(enable)))
blo2n sourcen 0 v = {vdd} - v(sourcep)
rlo2p sourcep lo2p 50
rlo2n sourcen lo2n 50

* control nets at the control block's reset values, divide-by-two mode
vlohold lohold 0 0
vpreon preon 0 0
vmuxdiv2 muxdiv2 0 {vdd}
vmuxdiv4 muxdiv4 0 0

* lo chain
xconverter lo2p lo2n clkp clkn pclkp pclkn prep pren loidle lohold preon muxdiv2 muxdiv4 ibnlevel vdd vss level_converter
xprescaler pclkp pclkn prep pren preon ibndivider vdd vss prescaler
xdivider clkp clkn ip in qp qn loidle ibndivider vdd vss divider
xdriverip in vgate loip lonbias lopbias vdd vss lo_driver
xdriverin ip vgate loin lonbias lopbias vdd vss lo_driver
xdriverqp qn vgate loqp lonbias lopbias vdd vss lo_driver
xdriverqn qp vgate loqn lonbias lopbias vdd vss lo_driver

* wires between blocks
xwirelo2p lo2p vss cparasitic c=20f
xwirelo2n lo2n vss cparasitic c=20f
xwireclkp clkp vss cparasitic c=20f
xwireclkn clkn vss cparasitic c=20f
xwirepclkp pclkp vss cparasitic c=10f
xwirepclkn pclkn vss cparasitic c=10f
xwireprep prep vss cparasitic c=10f
xwirepren pren vss cparasitic c=10f
xwireip ip vss cparasitic c=20f
xwirein in vss cparasitic c=20f
xwireqp qp vss cparasitic c=20f
xwireqn qn vss cparasitic c=20f
xwirevgate vgate vss cparasitic c=30f
xwirevcm vcm vss cparasitic c=30f
xwireloip loip vss cparasitic c=20f
xwireloin loin vss cparasitic c=20f
xwireloqp loqp vss cparasitic c=20f
xwireloqn loqn vss cparasitic c=20f
xwirenbias lonbias vss cparasitic c=20f
xwirepbias lopbias vss cparasitic c=20f

* core with both gm and both quads, biased as in the core bench, on its own supply
vsupplycore vddcore 0 {vdd}
irf vddcore ibnrf 50u
irftail vddcore ibnrftail 50u
igmi vddcore ibngmi 50u
igmq vddcore ibngmq 50u
icmpi ibpcmi 0 50u
icmpq ibpcmq 0 50u
icmni vddcore ibncmi 50u
icmnq vddcore ibncmq 50u
xrf vss vss gnp gnn gpp gpn vddcore vss ibnrf ibnrftail rf_input
xcore gnp gnn gpp gpn vtaili vtailq ibngmi ibngmq loip loin loqp loqn bbip bbin bbqp bbqn vddcore vss core
xcmfbi bbip bbin vcm vtaili ibpcmi ibncmi vddcore vss gm_cmfb
xcmfbq bbqp bbqn vcm vtailq ibpcmq ibncmq vddcore vss gm_cmfb

* tia inputs stood in for by rf to the tia output cm
rtip bbip vcm 2.2k
rtin bbin vcm 2.2k
rtqp bbqp vcm 2.2k
rtqn bbqn vcm 2.2k

* reltol 1e-3 with 4 ps steps takes 0.8 of the iterations of reltol 1e-4 with
* 5 ps steps, and moved the gate-source peak by under 0.3 mV at ss_cold_hv and ff_cold
.options method=gear reltol=1e-3
.tran 4p {tstop}
.save v(loip) v(loin) v(loqp) v(loqn) v(xcore.gmip) v(xcore.gmin) v(xcore.gmqp) v(xcore.gmqn)
.save v(bbip) v(bbin) v(bbqp) v(bbqn) v(ip) v(in)

* gate minus the lower channel end of each switch
.meas tran vgs_ip_p max par('v(loip) - min(v(xcore.gmip), v(bbip))')
.meas tran vgs_ip_n max par('v(loip) - min(v(xcore.gmin), v(bbin))')
.meas tran vgs_in_p max par('v(loin) - min(v(xcore.gmip), v(bbin))')
.meas tran vgs_in_n max par('v(loin) - min(v(xcore.gmin), v(bbip))')
.meas tran vgs_qp_p max par('v(loqp) - min(v(xcore.gmqp), v(bbqp))')
.meas tran vgs_qp_n max par('v(loqp) - min(v(xcore.gmqn), v(bbqn))')
.meas tran vgs_qn_p max par('v(loqn) - min(v(xcore.gmqp), v(bbqn))')
.meas tran vgs_qn_n max par('v(loqn) - min(v(xcore.gmqn), v(bbqp))')
.meas tran vgs_i_v param='max(max(vgs_ip_p, vgs_ip_n), max(vgs_in_p, vgs_in_n))'
.meas tran vgs_q_v param='max(max(vgs_qp_p, vgs_qp_n), max(vgs_qn_p, vgs_qn_n))'
.meas tran vgs_max_v param='max(vgs_i_v, vgs_q_v)'

* running gate swing before the first stop, so a dead chain is not read as safe
.meas tran swing_ip pp v(loip) from={run1 - 2n} to={run1}
.meas tran swing_qp pp v(loqp) from={run1 - 2n} to={run1}
.meas tran swing_v param='min(swing_ip, swing_qp)'

* what the chain does while 2fLO is stopped, over the last 5 ns of each stop:
* the divider's I output and the I and Q gates, peak to peak (figures, no row)
.meas tran rest_div_a pp par('v(ip) - v(in)') from={tstarta - 5n} to={tstarta}
.meas tran rest_div_b pp par('v(ip) - v(in)') from={tstartb - 5n} to={tstartb}
.meas tran rest_div_c pp par('v(ip) - v(in)') from={tstartc - 5n} to={tstartc}
.meas tran rest_div_v param='max(max(rest_div_a, rest_div_b), rest_div_c)'
.meas tran rest_ip_a pp v(loip) from={tstarta - 5n} to={tstarta}
.meas tran rest_ip_b pp v(loip) from={tstartb - 5n} to={tstartb}
.meas tran rest_ip_c pp v(loip) from={tstartc - 5n} to={tstartc}
.meas tran rest_qp_a pp v(loqp) from={tstarta - 5n} to={tstarta}
.meas tran rest_qp_b pp v(loqp) from={tstartb - 5n} to={tstartb}
.meas tran rest_qp_c pp v(loqp) from={tstartc - 5n} to={tstartc}
.meas tran rest_gate_v param='max(max(max(rest_ip_a, rest_ip_b), rest_ip_c), max(max(rest_qp_a, rest_qp_b), rest_qp_c))'
.end
