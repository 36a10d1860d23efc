lo_phase_div4: level converter, prescaler, divider and four lo drivers into the core, divide-by-four mode
.param flo=1.2e9
.param settle=20n cycles=4
.param tmeas='settle'
.param tstop='settle + cycles/flo'

.include circuit/bias.spice
.include circuit/replica.spice
.include circuit/rf_input.spice
.include circuit/core.spice
.include circuit/gm_cmfb.spice
.include circuit/level_converter.spice
.include circuit/prescaler.spice
.include circuit/cml_latch.spice
.include circuit/divider.spice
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

* 4flo from 50 ohm a side, 25 ps edges, 45 % duty at the half-swing crossings
.param duty=0.45
vlo2p sourcep 0 pulse(0 {vdd} 0 25p 25p {duty*0.25/flo - 25p} {0.25/flo})
vlo2n sourcen 0 pulse({vdd} 0 0 25p 25p {duty*0.25/flo - 25p} {0.25/flo})
rlo2p sourcep lo2p 50
rlo2n sourcen lo2n 50

* control nets in divide-by-four mode
vlohold lohold 0 0
vpreon preon 0 {vdd}
vmuxdiv2 muxdiv2 0 0
vmuxdiv4 muxdiv4 0 {vdd}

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

* reltol 1e-3 with steps up to 5 ps takes 0.6 of the run time of reltol 1e-4
* with 3 ps steps, and moves the phase by under 0.005 deg and the gate
* fundamental by under 1.2 mV at tt and ss_hot, from 0.7 to 2.5 GHz LO
.options method=gear reltol=1e-3
.tran 3p {tstop} 0 5p
.save v(loip) v(loin) v(loqp) v(loqn) v(xdivider.phasep) v(xdivider.phasen) i(vsupply)

* fundamentals of the differential i and q gate voltages
.meas tran ci integ par('(v(loip)-v(loin))*cos(6.283185307*flo*time)') from={tmeas} to={tstop}
.meas tran si integ par('(v(loip)-v(loin))*sin(6.283185307*flo*time)') from={tmeas} to={tstop}
.meas tran cq integ par('(v(loqp)-v(loqn))*cos(6.283185307*flo*time)') from={tmeas} to={tstop}
.meas tran sq integ par('(v(loqp)-v(loqn))*sin(6.283185307*flo*time)') from={tmeas} to={tstop}

* phase of q ahead of i less 90 degrees, the angle of q times conj(i) times -j
.meas tran product_re param='cq*ci + sq*si'
.meas tran product_im param='cq*si - sq*ci'
.meas tran phase_err_deg param='(atan(-product_re/product_im) + (product_im < 0 ? (product_re <= 0 ? 3.14159265 : -3.14159265) : 0))*57.2957795'

* fundamental amplitude of each differential gate voltage
.meas tran fund_i_v param='2*sqrt(ci*ci + si*si)/(tstop - tmeas)'
.meas tran fund_q_v param='2*sqrt(cq*cq + sq*sq)/(tstop - tmeas)'
.meas tran gate_fund_v param='min(fund_i_v, fund_q_v)'

* gate swing
.meas tran swing_ip pp v(loip) from={tmeas} to={tstop}
.meas tran swing_in pp v(loin) from={tmeas} to={tstop}
.meas tran swing_qp pp v(loqp) from={tmeas} to={tstop}
.meas tran swing_qn pp v(loqn) from={tmeas} to={tstop}
.meas tran swing_v param='min(min(swing_ip, swing_in), min(swing_qp, swing_qn))'

* 2flo duty at the latch clock gates, behind the divider's coupling caps,
* which drop the static offset of the converter output
.meas tran rise1 when v(xdivider.phasep)=v(xdivider.phasen) rise=1 td={tmeas}
.meas tran rise3 when v(xdivider.phasep)=v(xdivider.phasen) rise=3 td={tmeas}
.meas tran fall1 when v(xdivider.phasep)=v(xdivider.phasen) fall=1 td={tmeas}
.meas tran fall3 when v(xdivider.phasep)=v(xdivider.phasen) fall=3 td={tmeas}
.meas tran high1 param='fall1 - rise1 + (fall1 < rise1 ? 0.5/flo : 0)'
.meas tran high3 param='fall3 - rise3 + (fall3 < rise3 ? 0.5/flo : 0)'
.meas tran duty_pct param='100*(high1 + high3)*flo'

* lo chain supply alone, the bias block and replica sit on vsupplybias
.meas tran isupply avg i(vsupply) from={tmeas} to={tstop}
.meas tran idd_ma param='-1000*isupply'
.end
