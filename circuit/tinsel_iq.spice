.subckt tinsel_iq rfp rfn lo2p lo2n ibias lo_hold pre_on mux_div2 mux_div4 outip outin outqp outqn vdd vss

* bias and vcm
xbias ibias vcm ibnrfgate ibnrftail ibngmi ibngmq ibncmfbi ibncmfbq ibnreplica ibnlevel ibndivider
+ ibnloadi ibnloadq ibpcmfbi ibpcmfbq ibptaili ibptailq ibpouti ibpoutq vdd vss bias

* rf input, gm and quads
xrf rfp rfn gnp gnn gpp gpn vdd vss ibnrfgate ibnrftail rf_input
xcore gnp gnn gpp gpn vtaili vtailq ibngmi ibngmq loip loin loqp loqn bbip bbin bbqp bbqn vdd vss core
xcmfbi bbip bbin vcm vtaili ibpcmfbi ibncmfbi vdd vss gm_cmfb
xcmfbq bbqp bbqn vcm vtailq ibpcmfbq ibncmfbq vdd vss gm_cmfb
xreplica vcm vgate ibnreplica vdd vss replica

* tia
xopampi bbip bbin outip outin outip outin vcm ibnloadi ibptaili ibpouti vdd vss opamp
xfeedbacki bbip bbin outip outin vss feedback
xopampq bbqp bbqn outqp outqn outqp outqn vcm ibnloadq ibptailq ibpoutq vdd vss opamp
xfeedbackq bbqp bbqn outqp outqn vss feedback

* lo chain
xlevel lo2p lo2n clkp clkn pclkp pclkn prep pren loidle lo_hold pre_on mux_div2 mux_div4 ibnlevel vdd vss level_converter
xprescaler pclkp pclkn prep pren pre_on ibndivider vdd vss prescaler
xdivider clkp clkn ip in qp qn loidle ibndivider vdd vss divider
xdriverip in vgate loip lonbias lopbias vdd vss lo_driver
xdriverin ip vgate loin lonbias lopbias vdd vss lo_driver
xdriverqp qn vgate loqp lonbias lopbias vdd vss lo_driver
xdriverqn qp vgate loqn lonbias lopbias vdd vss lo_driver

* wires between blocks
xwbbip bbip vss cparasitic c=15f
xwbbin bbin vss cparasitic c=15f
xwbbqp bbqp vss cparasitic c=15f
xwbbqn bbqn vss cparasitic c=15f
xwloip loip vss cparasitic c=15f
xwloin loin vss cparasitic c=15f
xwloqp loqp vss cparasitic c=15f
xwloqn loqn vss cparasitic c=15f
xwip ip vss cparasitic c=20f
xwin in vss cparasitic c=20f
xwqp qp vss cparasitic c=20f
xwqn qn vss cparasitic c=20f
xwclkp clkp vss cparasitic c=10f
xwclkn clkn vss cparasitic c=10f
xwpclkp pclkp vss cparasitic c=10f
xwpclkn pclkn vss cparasitic c=10f
xwprep prep vss cparasitic c=10f
xwpren pren vss cparasitic c=10f
xwvgate vgate vss cparasitic c=30f
xwlonbias lonbias vss cparasitic c=20f
xwlopbias lopbias vss cparasitic c=20f
xwvcm vcm vss cparasitic c=30f

.ends tinsel_iq
