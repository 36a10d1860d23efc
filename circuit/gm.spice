.subckt gm gnp gnn gpp gpn outp outn vtail ibn vdd vss

* nmos tail
xnref ibn ibn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; matches the reference in rf_input
xntail ntail ibn vss vss sg13_lv_nmos w=750u l=0.5u ng=80 ; 4 mA at 0.05 V of vds, leaves the pair 0.28 V at ss_cold

* nmos pair
xnp outn gnp ntail vss sg13_lv_nmos w=200u l=0.4u ng=40 ; 21 mS at 2 mA, w held down by cpar, l for rout
xnn outp gnn ntail vss sg13_lv_nmos w=200u l=0.4u ng=40 ; 21 mS at 2 mA, w held down by cpar, l for rout

* pmos tail
xptail ptail vtail vdd vdd sg13_lv_pmos w=750u l=0.5u ng=50 ; 4 mA at 0.1 to 0.15 V of vsd

* pmos pair
xpp cascn gpp ptail vdd sg13_lv_pmos w=480u l=0.2u ng=40 ; 22 mS at 2 mA, l=0.13 u matched 3x worse
xpn cascp gpn ptail vdd sg13_lv_pmos w=480u l=0.2u ng=40 ; 22 mS at 2 mA, l=0.13 u matched 3x worse

* pmos cascode
xcn outn cascode cascn cascn sg13_lv_pmos w=130u l=0.13u ng=16 ; hides the wide pair from cpar, narrow enough to leave cpar 8 fF under its limit
xcp outp cascode cascp cascp sg13_lv_pmos w=130u l=0.13u ng=16 ; hides the wide pair from cpar, narrow enough to leave cpar 8 fF under its limit

* cascode gate
* The gate sits near vss at ss_cold, where the pair needs the room, and rises
* by about 0.1 V at ff_hot, where a cascode at vss would fall into triode and
* add some 90 fF to cpar.
xrcasc vdd cascodetop vss rppd w=0.5u l=100u b=0
xpcasc cascodetop cascode cascode cascodetop sg13_lv_pmos w=2u l=0.13u ng=1
xncasc cascode ibn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; about 20 uA

.ends gm
