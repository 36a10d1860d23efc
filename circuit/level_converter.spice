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
xload1p vdd mid1p vss rppd w=1u l=3.85u b=0 ; 1 kohm, 0.5 V swing at 500 uA
xload1n vdd mid1n vss rppd w=1u l=3.85u b=0 ; 1 kohm, 0.5 V swing at 500 uA
xpair1p mid1n gatep tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; small, driven rail to rail
xpair1n mid1p gaten tail1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; small, driven rail to rail
xtail1 tail1 ibn vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ; 500 uA, 10 times the reference

* Stage 2 drives both latch clock couplings. Its current sets the clock slope
* at the clock devices, and with it the divider's share of the phase error.
xload2p vdd outp vss rppd w=2u l=2.3u b=0 ; 300 ohm, 0.6 V swing at 2 mA
xload2n vdd outn vss rppd w=2u l=2.3u b=0 ; 300 ohm, 0.6 V swing at 2 mA
xpair2p outn mid1p tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 125 uA/um, full switching from the 0.5 V stage 1 swing
xpair2n outp mid1n tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 125 uA/um, full switching from the 0.5 V stage 1 swing
xtail2 tail2 ibn vss vss sg13_lv_nmos w=80u l=0.5u ng=16 ; 2 mA, 40 times the reference

.ends level_converter
