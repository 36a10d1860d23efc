.subckt level_converter inp inn outp outn ibn vdd vss

* input coupling
xcouplep inp gatep cap_cmim w=8u l=8u ; 97 fF, about five times the pair gate
xcouplen inn gaten cap_cmim w=8u l=8u ; 97 fF, about five times the pair gate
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
xpair1p mid1n gatep tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; twice the first cut's area
xpair1n mid1p gaten tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; twice the first cut's area
xtail1 tail1 ibn vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ; 500 uA, 10 times the reference

* The last stage is a two-input multiplexer on shared loads. Only the first
* pair's tail is on. The second input is kept for a divide-by-four path and
* will need a CML signal like stage 1's: 0.5 V of swing a side with its
* high level at vdd (common mode near vdd - 0.25 V), enough to steer all of
* its tail current. Until then its gates rest at vdd, the level of a stage 1
* output with no current, and its tail is held off.
xload2p vdd outp vss rppd w=2.4u l=2.3u b=0 ; 250 ohm, 0.6 V swing at 2.4 mA
xload2n vdd outn vss rppd w=2.4u l=2.3u b=0 ; 250 ohm, 0.6 V swing at 2.4 mA
xpair2p outn mid1p tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; full switching from the 0.5 V stage 1 swing
xpair2n outp mid1n tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; full switching from the 0.5 V stage 1 swing
xtail2 tail2 ibn vss vss sg13_lv_nmos w=96u l=0.5u ng=16 ; 2.4 mA, 48 times the reference
xspare2p outn vdd spare2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; the second input, at rest
xspare2n outp vdd spare2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; the second input, at rest
xsparetail2 spare2 vss vss vss sg13_lv_nmos w=96u l=0.5u ng=16 ; off until the second input is used

.ends level_converter
