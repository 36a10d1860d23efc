.subckt gm_cmfb inp inn vcm out ibp ibn vdd vss

* sense network
xrsp inp sense vss rppd w=0.5u l=40u b=0
xrsn inn sense vss rppd w=0.5u l=40u b=0

* error amplifier
* The pair is degenerated so that the loop keeps its crossover with a quarter of the
* capacitor. The control node then leaves a rail four times faster after power-up.
xpref ibp ibp vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xptail tail ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 10 uA
xrdsense tail sensesource vss rppd w=0.5u l=40u b=0 ; 21 kohm, cuts gm four times
xrdvcm tail vcmsource vss rppd w=0.5u l=40u b=0 ; 21 kohm, cuts gm four times
xpsense control sense sensesource sensesource sg13_lv_pmos w=10u l=1u ng=1 ; long l for a low threshold at vcm
xpvcm mirror vcm vcmsource vcmsource sg13_lv_pmos w=10u l=1u ng=1 ; long l for a low threshold at vcm
xnmirror mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1
xnload control mirror vss vss sg13_lv_nmos w=2u l=2u ng=1
xcc control vss cap_cmim w=37u l=37u ; 2 pF, loop crossover 3 to 5 MHz, below the rf cf pole

* tail gate drive
xnref ibn ibn vss vss sg13_lv_nmos w=5u l=1u ng=5
xnfixed out ibn vss vss sg13_lv_nmos w=8u l=1u ng=8 ; 80 uA fixed share
xncontrol out control vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 20 to 55 uA across the corners
xpdiode out out vdd vdd sg13_lv_pmos w=15u l=0.5u ng=1 ; gm pmos tail over 50, one finger

* windup clamp
* After power-up the gm outputs sit at vdd until the nmos gates are biased, and the
* error amplifier would pull control to vss. The clamp holds it about 0.2 V under its
* working point, so the loop does not have to slew back across the whole dead zone.
xpclamp clampgate ibp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 5 uA
xnclampstack clampgate clampgate clampfoot vss sg13_lv_nmos w=16u l=2u ng=8 ; eight xnclamp fingers, shifts its gate by one vgs
xnclampfoot clampfoot clampfoot vss vss sg13_lv_nmos w=8u l=2u ng=1 ; one xncontrol finger at 5 uA, near the low end of its range
xnclamp vdd clampgate control vss sg13_lv_nmos w=2u l=2u ng=1 ; an eighth of the stack, below 0.1 uA at the working point

.ends gm_cmfb
