* flat core in the style of an extracted layout: every finger its own device, numbered
* in netlist order, inner nets of the gm instances written xgmi_ntail and so on
.subckt core gnp gnn gpp gpn vtaili vtailq ibni ibnq loip loin loqp loqn bbip bbin bbqp bbqn vdd vss
X0 gmin gnp xgmi_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X1 xgmi_ntail gnp gmin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X2 gmin gnp xgmi_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X3 xgmi_ntail gnp gmin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X4 gmip gnn xgmi_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X5 xgmi_ntail gnn gmip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X6 gmip gnn xgmi_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X7 xgmi_ntail gnn gmip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X8 xgmi_ntail ibni vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.5u
X9 xgmi_ntail ibni vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.5u
X10 ibni ibni vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.5u
X11 xgmi_ptail vtaili vdd vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=15u l=0.5u
X12 xgmi_ptail vtaili vdd vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=15u l=0.5u
X13 xgmi_cascn gpp xgmi_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X14 xgmi_cascp gpn xgmi_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X15 xgmi_cascn gpp xgmi_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X16 xgmi_cascp gpn xgmi_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X17 gmin xgmi_cascode xgmi_cascn xgmi_cascn sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X18 gmip xgmi_cascode xgmi_cascp xgmi_cascp sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X19 xgmi_cascn xgmi_cascode gmin xgmi_cascn sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X20 xgmi_cascp xgmi_cascode gmip xgmi_cascp sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X21 xgmi_cascode ibni vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=2u l=0.5u
X22 gmip vss gmip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=1u l=0.4u
X23 gmip loip bbip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X24 bbip loip gmip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X25 gmip loip bbip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X26 gmin loip bbin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X27 bbin loip gmin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X28 gmin loip bbin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X29 gmip loin bbin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X30 bbin loin gmip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X31 gmip loin bbin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X32 gmin loin bbip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X33 bbip loin gmin vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X34 gmin loin bbip vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X35 gmqn gnp xgmq_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X36 xgmq_ntail gnp gmqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X37 gmqn gnp xgmq_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X38 xgmq_ntail gnp gmqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X39 gmqp gnn xgmq_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X40 xgmq_ntail gnn gmqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X41 gmqp gnn xgmq_ntail vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X42 xgmq_ntail gnn gmqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.4u
X43 xgmq_ntail ibnq vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.5u
X44 xgmq_ntail ibnq vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.5u
X45 ibnq ibnq vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=5u l=0.5u
X46 xgmq_ptail vtailq vdd vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=15u l=0.5u
X47 xgmq_ptail vtailq vdd vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=15u l=0.5u
X48 xgmq_cascn gpp xgmq_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X49 xgmq_cascp gpn xgmq_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X50 xgmq_cascn gpp xgmq_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X51 xgmq_cascp gpn xgmq_ptail vdd sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=12u l=0.2u
X52 gmqn xgmq_cascode xgmq_cascn xgmq_cascn sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X53 gmqp xgmq_cascode xgmq_cascp xgmq_cascp sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X54 xgmq_cascn xgmq_cascode gmqn xgmq_cascn sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X55 xgmq_cascp xgmq_cascode gmqp xgmq_cascp sg13_lv_pmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=9.375u l=0.13u
X56 xgmq_cascode ibnq vss vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=2u l=0.5u
X57 gmqp vss gmqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=1u l=0.4u
X58 gmqp loqp bbqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X59 bbqp loqp gmqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X60 gmqp loqp bbqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X61 gmqn loqp bbqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X62 bbqn loqp gmqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X63 gmqn loqp bbqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X64 gmqp loqn bbqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X65 bbqn loqn gmqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X66 gmqp loqn bbqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X67 gmqn loqn bbqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X68 bbqp loqn gmqn vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
X69 gmqn loqn bbqp vss sg13_lv_nmos ad=0.85p pd=5.3u as=0.85p ps=5.3u w=4.5u l=0.13u
C0 gmip vss 12.3f
C1 gmin vss 13.3f
C2 gmqp vss 14.3f
C3 gmqn vss 15.3f
C4 loip vss 16.3f
C5 loin vss 17.3f
C6 loqp vss 18.3f
C7 loqn vss 19.3f
C8 xgmi_ntail vss 20.3f
.ends core
