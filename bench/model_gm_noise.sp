model block run: gm noise current into the i tia inputs, rf_input and core, one i lo phase held on

.include circuit/bias.spice
.include circuit/rf_input.spice
.include circuit/core.spice
.include circuit/gm_cmfb.spice
.include circuit/replica.spice

vdd vdd 0 {vdd}
iref vdd ibias 50u

* rf from 200 ohm differential
* The source resistance is a noiseless conductance, because the noise row excludes the source.
vemf emf 0 dc 0 ac 1
esourcep sourcep 0 emf 0 0.5
esourcen sourcen 0 emf 0 -0.5
gsourcep sourcep rfp sourcep rfp 10m
gsourcen sourcen rfn sourcen rfn 10m

* the top level from bias to the quads
xbias ibias vcm ibnrfgate ibnrftail ibngmi ibngmq ibncmfbi ibncmfbq ibnreplica ibnlevel ibndivider
+ ibnloadi ibnloadq ibpcmfbi ibpcmfbq ibptaili ibptailq ibpouti ibpoutq vdd 0 bias
xrf rfp rfn gnp gnn gpp gpn vdd 0 ibnrfgate ibnrftail rf_input
xcore gnp gnn gpp gpn vtaili vtailq ibngmi ibngmq loon looff loon looff bbip bbin bbqp bbqn vdd 0 core
xcmfbi bbip bbin vcm vtaili ibpcmfbi ibncmfbi vdd 0 gm_cmfb
xcmfbq bbqp bbqn vcm vtailq ibpcmfbq ibncmfbq vdd 0 gm_cmfb
xreplica vcm vgate ibnreplica vdd 0 replica
xwbbip bbip 0 cparasitic c=15f
xwbbin bbin 0 cparasitic c=15f
xwbbqp bbqp 0 cparasitic c=15f
xwbbqn bbqn 0 cparasitic c=15f
xwvgate vgate 0 cparasitic c=30f
xwvcm vcm 0 cparasitic c=30f

* held lo phase
* ngspice has no periodic noise analysis, so the switches are held in one phase by ideal
* sources at the driver levels and the folding over the lo harmonics is left to the model.
bloon loon 0 v = v(vgate) + {vdd/2}
blooff looff 0 v = v(vgate) - {vdd/2}

* tia inputs at vcm, an ac ground through the sense sources
vsenseip bbip loadip 0
vsensein bbin loadin 0
rtip loadip vcm 2.2k
rtin loadin vcm 2.2k
ctip loadip 0 100n
ctin loadin 0 100n
rtqp bbqp vcm 2.2k
rtqn bbqn vcm 2.2k
ctqp bbqp 0 100n
ctqn bbqn 0 100n

* half the differential current into the i tia inputs, as a noiseless voltage
hcurrentp currentp 0 vsenseip 0.5
hcurrentn currentn 0 vsensein 0.5

.control
op
ac dec 20 1e8 2e10
let current = v(currentp) - v(currentn)
let pins = v(rfp) - v(rfn)
let current_re = real(current)
let current_im = imag(current)
let pins_re = real(pins)
let pins_im = imag(pins)
wrdata gm_ac.txt current_re current_im pins_re pins_im
noise v(currentp, currentn) vemf dec 20 1e8 2e10
setplot previous
wrdata gm_noise.txt onoise_spectrum
.endc
.end
