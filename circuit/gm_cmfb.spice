.subckt gm_cmfb inp inn vcm out ibp ibn vdd vss

* sense network
xrsp inp sense vss rppd w=0.5u l=40u b=0
xrsn inn sense vss rppd w=0.5u l=40u b=0

* error amplifier
xpref ibp ibp vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xptail tail ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 10 uA, low gm for a slow loop
xpsense control sense tail tail sg13_lv_pmos w=10u l=1u ng=1 ; long l for a low threshold at vcm
xpvcm mirror vcm tail tail sg13_lv_pmos w=10u l=1u ng=1 ; long l for a low threshold at vcm
xnmirror mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1
xnload control mirror vss vss sg13_lv_nmos w=2u l=2u ng=1
xcc control vss cap_cmim w=75u l=75u ; 8.5 pF, loop crossover 3 to 5 MHz, below the rf cf pole

* tail gate drive
xnref ibn ibn vss vss sg13_lv_nmos w=5u l=1u ng=5
xnfixed out ibn vss vss sg13_lv_nmos w=8u l=1u ng=8 ; 80 uA fixed share
xncontrol out control vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 20 to 55 uA across the corners
xpdiode out out vdd vdd sg13_lv_pmos w=15u l=0.5u ng=1 ; gm pmos tail over 50, one finger

.ends gm_cmfb
