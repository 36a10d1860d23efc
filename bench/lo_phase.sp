lo_phase: level converter, divider and four lo drivers into the switch gates
.param flo=2.4e9
.param settle=20n cycles=4
.param tmeas='settle'
.param tstop='settle + cycles/flo'

.include circuit/level_converter.spice
.include circuit/cml_latch.spice
.include circuit/divider.spice
.include circuit/lo_driver.spice

* supplies and references
vsupply vdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {0.3*vdd}
vvgate vgate 0 {0.3*vdd + 0.55}
iconverter vdd ibnconverter 50u
idivider vdd ibndivider 50u

* 2flo from 50 ohm a side, 25 ps edges
vlo2p sourcep 0 pulse(0 {vdd} 0 25p 25p {0.25/flo - 25p} {0.5/flo})
vlo2n sourcen 0 pulse({vdd} 0 0 25p 25p {0.25/flo - 25p} {0.5/flo})
rlo2p sourcep lo2p 50
rlo2n sourcen lo2n 50

* lo chain
xconverter lo2p lo2n clkp clkn ibnconverter vdd vss level_converter
xdivider clkp clkn ip in qp qn ibndivider vdd vss divider
xdriverip ip in vgate loip vdd vss lo_driver
xdriverin in ip vgate loin vdd vss lo_driver
xdriverqp qp qn vgate loqp vdd vss lo_driver
xdriverqn qn qp vgate loqn vdd vss lo_driver

* wires between blocks
xwirelo2p lo2p vss cparasitic c=20f
xwirelo2n lo2n vss cparasitic c=20f
xwireclkp clkp vss cparasitic c=20f
xwireclkn clkn vss cparasitic c=20f
xwireip ip vss cparasitic c=20f
xwirein in vss cparasitic c=20f
xwireqp qp vss cparasitic c=20f
xwireqn qn vss cparasitic c=20f

* stand-in switch load, until the quads replace it
xswitchip1 vcm loip vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xswitchip2 vcm loip vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xwireloip loip vss cparasitic c=20f
xswitchin1 vcm loin vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xswitchin2 vcm loin vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xwireloin loin vss cparasitic c=20f
xswitchqp1 vcm loqp vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xswitchqp2 vcm loqp vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xwireloqp loqp vss cparasitic c=20f
xswitchqn1 vcm loqn vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xswitchqn2 vcm loqn vcm vss sg13_lv_nmos w=40u l=0.13u ng=20
xwireloqn loqn vss cparasitic c=20f

* The operating point finds the divider balanced, and a perfectly symmetric
* netlist can stay there, so a short pulse into ip starts it.
ikick vss ip pulse(0 50u 0 20p 20p 100p)

.options method=gear reltol=1e-4
.tran 1p {tstop}
.save v(loip) v(loin) v(loqp) v(loqn) v(xdivider.phasep) v(xdivider.phasen) i(vsupply)

* fundamentals of the differential i and q gate voltages
.meas tran ci integ par('(v(loip)-v(loin))*cos(6.283185307*flo*time)') from={tmeas} to={tstop}
.meas tran si integ par('(v(loip)-v(loin))*sin(6.283185307*flo*time)') from={tmeas} to={tstop}
.meas tran cq integ par('(v(loqp)-v(loqn))*cos(6.283185307*flo*time)') from={tmeas} to={tstop}
.meas tran sq integ par('(v(loqp)-v(loqn))*sin(6.283185307*flo*time)') from={tmeas} to={tstop}

* lead of q over i less 90 degrees, the angle of q times conj(i) times -j
.meas tran product_re param='cq*ci + sq*si'
.meas tran product_im param='cq*si - sq*ci'
.meas tran phase_err_deg param='(atan(-product_re/product_im) + (product_im < 0 ? (product_re <= 0 ? 3.14159265 : -3.14159265) : 0))*57.2957795'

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

* supply, with both 50 uA references
.meas tran isupply avg i(vsupply) from={tmeas} to={tstop}
.meas tran idd_ma param='-1000*isupply'
.end
