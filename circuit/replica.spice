.subckt replica vcm vgate ibn vdd vss

* current sources
xnref ibn ibn vss vss sg13_lv_nmos w=5u l=1u ng=2
xnmirror pbias ibn vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ; 25 uA
xpref pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xptail tail pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ; 40 uA
xpsource vgate pbias vdd vdd sg13_lv_pmos w=96u l=1u ng=48 ; 120 uA, charges the lo driver caps within 0.1 us of power-up

* vcm buffer
xpvcm mirror vcm tail tail sg13_lv_pmos w=32u l=1u ng=2 ; wide for tail room at vcm
xpfeedback source source tail tail sg13_lv_pmos w=32u l=1u ng=2 ; wide for tail room at vcm
xnmirror2 mirror mirror vss vss sg13_lv_nmos w=4u l=2u ng=1
xnsink source mirror vss vss sg13_lv_nmos w=28u l=2u ng=7 ; 140 uA, half the buffer tail plus the replica

* replica switch
xswitch vgate vgate source vss sg13_lv_nmos w=15u l=0.13u ng=3 ; three switch fingers at 8 uA/um, 0.07 V over threshold
xcgate vgate vss cap_cmim w=60u l=60u ; 5.4 pF against lo driver kickback

.ends replica
