.subckt bias ibias vcm ibnrfgate ibnrftail ibngmi ibngmq ibncmfbi ibncmfbq ibnreplica ibnlevel ibndivider ibnloadi ibnloadq ibpcmfbi ibpcmfbq ibptaili ibptailq ibpouti ibpoutq vdd vss

* host reference
xnref ibias ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 ; 50 uA, l=2u so the outputs mirror within about 10 % over the corners

* nmos sinks for the pmos diodes of the blocks
xncmfbi ibpcmfbi ibias vss vss sg13_lv_nmos w=20u l=2u ng=4
xncmfbq ibpcmfbq ibias vss vss sg13_lv_nmos w=20u l=2u ng=4
xntaili ibptaili ibias vss vss sg13_lv_nmos w=20u l=2u ng=4
xntailq ibptailq ibias vss vss sg13_lv_nmos w=20u l=2u ng=4
xnouti ibpouti ibias vss vss sg13_lv_nmos w=20u l=2u ng=4
xnoutq ibpoutq ibias vss vss sg13_lv_nmos w=20u l=2u ng=4

* pmos reference leg
xnpref pref ibias vss vss sg13_lv_nmos w=20u l=2u ng=4
xpref pref pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ; 50 uA, same finger as every source

* pmos sources for the nmos diodes of the blocks
xprfgate ibnrfgate pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xprftail ibnrftail pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xpgmi ibngmi pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xpgmq ibngmq pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xpcmfbi ibncmfbi pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xpcmfbq ibncmfbq pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xpreplica ibnreplica pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xplevel ibnlevel pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xpdivider ibndivider pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xploadi ibnloadi pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8
xploadq ibnloadq pref vdd vdd sg13_lv_pmos w=40u l=2u ng=8

* vcm divider, 3 of 10 equal units to vss
xrtop1 vdd top1 vss rppd w=1u l=10u b=0 ; 2.6 kohm units, 44 uA in all
xrtop2 top1 top2 vss rppd w=1u l=10u b=0
xrtop3 top2 top3 vss rppd w=1u l=10u b=0
xrtop4 top3 top4 vss rppd w=1u l=10u b=0
xrtop5 top4 top5 vss rppd w=1u l=10u b=0
xrtop6 top5 top6 vss rppd w=1u l=10u b=0
xrtop7 top6 vcm vss rppd w=1u l=10u b=0
xrbottom1 vcm bottom1 vss rppd w=1u l=10u b=0
xrbottom2 bottom1 bottom2 vss rppd w=1u l=10u b=0
xrbottom3 bottom2 vss vss rppd w=1u l=10u b=0
xcvcm1 vcm vss cap_cmim w=30u l=30u ; quiet vcm, 0.4 us with the 5.5 kohm source
xcvcm2 vcm vss cap_cmim w=30u l=30u

.ends bias
