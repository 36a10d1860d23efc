.subckt level_converter inp inn outp outn idle ibn vdd vss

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

* Clock-present detector. The divider's clock is AC-coupled, so a few ns
* after 2flo stops both of its clock gates sit at one bias and its latches
* run on as a ring. The input gates here carry the coupled 2flo, about 0.5 V
* a side at every corner, so one of the two sensors is well on in each half
* period and holds det high. At rest both gates sit at the center, 0.25 vdd
* below vdd, where the replica and the sink hold det low, and idle closes
* the divider's quench loads.
xsensep det gatep vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; below threshold at the center, on 0.5 V below it
xsensen det gaten vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; below threshold at the center, on 0.5 V below it
xreplicap refd center vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; twice the two sensors at rest, so det falls whatever their offset
xrefdiode refd refd vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 1:1 mirror of the replica onto det, long for matching
xrefmirror det refd vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 1:1 mirror of the replica onto det, long for matching
xdetsink det ibn vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; about 1 uA from the tail reference, so det falls within ns at -40 C, where the subthreshold currents are far smaller
xidlep idle det vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; inverter, idle high while 2flo is stopped
xidlen idle det vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter, idle high while 2flo is stopped

.ends level_converter
