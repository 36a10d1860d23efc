.subckt level_converter inp inn outp outn ibn vdd vss

* input coupling
xcouplep inp gatep cap_cmim w=8u l=8u ; 97 fF, about ten times the pair gate
xcouplen inn gaten cap_cmim w=8u l=8u ; 97 fF, about ten times the pair gate
xbiasp gatep center vss rppd w=0.5u l=40u b=0 ; 20 kohm, 2 ns with the coupling cap
xbiasn gaten center vss rppd w=0.5u l=40u b=0 ; 20 kohm, 2 ns with the coupling cap

* input common mode at 0.75 vdd, room for the stage 1 tail at ss_cold
xupper vdd center vss rppd w=0.5u l=10u b=0 ; 5.2 kohm, 58 uA with the lower leg at 1.2 V
xlower center vss vss rppd w=0.5u l=30u b=0 ; 15.4 kohm
xcenter center vss cap_cmim w=10u l=10u ; 150 fF, holds the center against gate kickback

* tail reference
xdiode ibn ibn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* stage 1
xload1p vdd mid1p vss rppd w=1u l=7.5u b=0 ; 2 kohm, 0.4 V swing at 200 uA
xload1n vdd mid1n vss rppd w=1u l=7.5u b=0 ; 2 kohm, 0.4 V swing at 200 uA
xpair1p mid1n gatep tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2 ; small, driven rail to rail
xpair1n mid1p gaten tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2 ; small, driven rail to rail
xtail1 tail1 ibn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 200 uA, 4 times the reference

* stage 2, drives both latch clock couplings
xload2p vdd outp vss rppd w=1u l=4.5u b=0 ; 1.23 kohm, slew limited at 4.8 GHz, so high r gives more swing
xload2n vdd outn vss rppd w=1u l=4.5u b=0 ; 1.23 kohm, slew limited at 4.8 GHz, so high r gives more swing
xpair2p outn mid1p tail2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ; 100 uA/um, tail keeps 0.14 V at ss_cold
xpair2n outp mid1n tail2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ; 100 uA/um, tail keeps 0.14 V at ss_cold
xtail2 tail2 ibn vss vss sg13_lv_nmos w=24u l=0.5u ng=4 ; 600 uA, 12 times the reference

.ends level_converter
