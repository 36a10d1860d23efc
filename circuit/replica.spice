.subckt replica vcm vgate ibn vdd vss

* current sources
xnref ibn ibn vss vss sg13_lv_nmos w=5u l=1u ng=2
xnmirror pbias ibn vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ; 25 uA
xpref pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xptail tail pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ; 40 uA
xpsource vgate pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ; 40 uA, wide for vdd - 0.14 V at ss_cold

* vcm buffer
xpvcm mirror vcm tail tail sg13_lv_pmos w=32u l=1u ng=2 ; wide for tail room at vcm
xpfeedback source source tail tail sg13_lv_pmos w=32u l=1u ng=2 ; wide for tail room at vcm
xnmirror2 mirror mirror vss vss sg13_lv_nmos w=4u l=2u ng=1
xnsink source mirror vss vss sg13_lv_nmos w=12u l=2u ng=3 ; 60 uA, half the buffer tail plus the replica

* replica switch
xswitch vgate vgate source vss sg13_lv_nmos w=5u l=0.13u ng=1 ; a switch finger at 7 uA/um, 0.07 V over threshold
xcgate vgate vss cap_cmim w=60u l=60u ; 5.4 pF against lo driver kickback

.ends replica
