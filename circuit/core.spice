.include circuit/gm.spice
.include circuit/quad.spice

.subckt core gnp gnn gpp gpn vtaili vtailq ibni ibnq loip loin loqp loqn bbip bbin bbqp bbqn vdd vss

* i path
xgmi gnp gnn gpp gpn gmip gmin vtaili ibni vdd vss gm
xquadi gmip gmin loip loin bbip bbin vss quad

* q path
xgmq gnp gnn gpp gpn gmqp gmqn vtailq ibnq vdd vss gm
xquadq gmqp gmqn loqp loqn bbqp bbqn vss quad

* gm to quad wires
xwip gmip vss cparasitic c=10f
xwin gmin vss cparasitic c=10f
xwqp gmqp vss cparasitic c=10f
xwqn gmqn vss cparasitic c=10f

* gate nets across the core
xwgnp gnp vss cparasitic c=20f
xwgnn gnn vss cparasitic c=20f
xwgpp gpp vss cparasitic c=20f
xwgpn gpn vss cparasitic c=20f

.ends core
