tinsel-iq i/q gain balance, gm through tia at 10 MHz with one lo phase held on in each path

.include circuit/bias.spice
.include circuit/rf_input.spice
.include circuit/core.spice
.include circuit/gm_cmfb.spice
.include circuit/replica.spice
.include circuit/opamp.spice
.include circuit/feedback.spice

vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf drive at the pins
vrfp rfp 0 dc 0 ac 0.5
vrfn rfn 0 dc 0 ac 0.5 180

* the top level without its lo chain
xbias ibias vcm ibnrfgate ibnrftail ibngmi ibngmq ibncmfbi ibncmfbq ibnreplica ibnlevel ibndivider
+ ibnloadi ibnloadq ibpcmfbi ibpcmfbq ibptaili ibptailq ibpouti ibpoutq vdd 0 bias
xrf rfp rfn gnp gnn gpp gpn vdd 0 ibnrfgate ibnrftail rf_input
xcore gnp gnn gpp gpn vtaili vtailq ibngmi ibngmq loip loin loqp loqn bbip bbin bbqp bbqn vdd 0 core
xcmfbi bbip bbin vcm vtaili ibpcmfbi ibncmfbi vdd 0 gm_cmfb
xcmfbq bbqp bbqn vcm vtailq ibpcmfbq ibncmfbq vdd 0 gm_cmfb
xreplica vcm vgate ibnreplica vdd 0 replica
xopampi bbip bbin outip outin outip outin vcm ibnloadi ibptaili ibpouti vdd 0 opamp
xfeedbacki bbip bbin outip outin 0 feedback
xopampq bbqp bbqn outqp outqn outqp outqn vcm ibnloadq ibptailq ibpoutq vdd 0 opamp
xfeedbackq bbqp bbqn outqp outqn 0 feedback

* wires between blocks
xwbbip bbip 0 cparasitic c=15f
xwbbin bbin 0 cparasitic c=15f
xwbbqp bbqp 0 cparasitic c=15f
xwbbqn bbqn 0 cparasitic c=15f
xwvgate vgate 0 cparasitic c=30f
xwvcm vcm 0 cparasitic c=30f

* held lo phase
* The gates are ideal sources at the driver levels around the replica bias, as in the loop
* benches, so the lo drivers and their mismatch take no part in this figure.
bloip loip 0 v = v(vgate) + {vdd/2}
bloin loin 0 v = v(vgate) - {vdd/2}
bloqp loqp 0 v = v(vgate) + {vdd/2}
bloqn loqn 0 v = v(vgate) - {vdd/2}

* output loads
cip outip 0 2p
rip outip 0 10k
cin outin 0 2p
rin outin 0 10k
cqp outqp 0 2p
rqp outqp 0 10k
cqn outqn 0 2p
rqn outqn 0 10k

.save v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn)
.ac lin 1 10meg 10meg

.control
run
let vin = v(rfp) - v(rfn)
let gain_i_db = db((v(outip) - v(outin))/vin)
let gain_q_db = db((v(outqp) - v(outqn))/vin)
let iq_imbalance_db = gain_i_db - gain_q_db
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "iq_imbalance_db = $&iq_imbalance_db"
.endc
.end
