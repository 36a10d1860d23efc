.include circuit/gm.spice
.include circuit/quad.spice

.subckt core gnp gnn gpp gpn vtaili vtailq ibni ibnq loip loin loqp loqn bbip bbin bbqp bbqn vdd vss

* i path
xgmi gnp gnn gpp gpn gmip gmin vtaili ibni vdd vss gm
xquadi gmip gmin loip loin bbip bbin vss quad

* q path
xgmq gnp gnn gpp gpn gmqp gmqn vtailq ibnq vdd vss gm
xquadq gmqp gmqn loqp loqn bbqp bbqn vss quad

.ends core
