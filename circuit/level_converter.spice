.subckt level_converter inp inn outp outn pclkp pclkn prep pren idle hold pre mux2 mux4 ibn vdd vss

* input coupling
xcouplep inp gatep cap_cmim w=8u l=8u ; 97 fF, about five times the pair gate
xcouplen inn gaten cap_cmim w=8u l=8u ; 97 fF, about five times the pair gate
xbiasp gatep center vss rppd w=0.5u l=40u b=0 ; 20 kohm, 2 ns with the coupling cap
xbiasn gaten center vss rppd w=0.5u l=40u b=0 ; 20 kohm, 2 ns with the coupling cap

* input common mode at 0.75 vdd, room for the stage 1 tail at ss_cold
xupper vdd center vss rppd w=0.5u l=10u b=0 ; 5.2 kohm, 58 uA with the lower leg at 1.2 V
xlower center vss vss rppd w=0.5u l=30u b=0 ; 15.4 kohm
xcenter center vss cap_cmim w=10u l=10u ; 150 fF, holds the center against gate kickback

* Tail reference. A multiplexer tail switched on at the end of a mode change
* takes its gate charge from this node, which the 50 uA alone restores only
* over about 8 ns. The reservoir gives that charge, so the node and every tail
* on it dip less.
xdiode ibn ibn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xreservoir ibn vss cap_cmim w=45u l=45u ; 3 pF, about four times the gate of a multiplexer tail

* stage 1
xload1p vdd mid1p vss rppd w=1u l=3.85u b=0 ; 1 kohm, 0.5 V swing at 500 uA
xload1n vdd mid1n vss rppd w=1u l=3.85u b=0 ; 1 kohm, 0.5 V swing at 500 uA
xpair1p mid1n gatep tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; twice the first cut's area
xpair1n mid1p gaten tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ; twice the first cut's area
xtail1 tail1 gate1 vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ; 500 uA, 10 times the reference

* Stage 1 for the prescaler's clock, on in divide-by-four mode instead of
* stage 1. A stage 1 left running beside the prescaler couples 4flo through
* the idle multiplexer pair's gate-drain capacitance into the shared outputs,
* at the same point of every 2flo crossing, which read as 0.55 % of 2flo duty
* and -0.76 deg at 1.2 GHz LO.
xload1bp vdd pclkp vss rppd w=2u l=3.85u b=0 ; 500 ohm, fast enough for 5 GHz into the prescaler couplings
xload1bn vdd pclkn vss rppd w=2u l=3.85u b=0 ; 500 ohm, fast enough for 5 GHz into the prescaler couplings
xpair1bp pclkn gatep tail1b vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as stage 1, so the input gates carry equal loads
xpair1bn pclkp gaten tail1b vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as stage 1, so the input gates carry equal loads
xtail1b tail1b gate1b vss vss sg13_lv_nmos w=60u l=0.5u ng=12 ; 1.5 mA, 30 times the reference, so the prescaler starts at 2.8 GHz at ss, 85 C with bcs loads

* Stage 1c takes the prescaler's output to the multiplexer's second input. At
* 5 GHz the prescaler's latches swing only about 0.3 V a side at ss, 85 C with
* bcs loads, too little to switch the multiplexer fully, and the divider needs
* a full clock to leave the rest that lo_hold puts it in. On with stage 1b.
xload1cp vdd mid1cp vss rppd w=1u l=3.85u b=0 ; 1 kohm, 0.6 V swing at 600 uA, as stage 1
xload1cn vdd mid1cn vss rppd w=1u l=3.85u b=0 ; 1 kohm, 0.6 V swing at 600 uA, as stage 1
xpair1cp mid1cn prep tail1c vss sg13_lv_nmos w=16u l=0.13u ng=8 ; fully steered by the 0.3 V prescaler swing
xpair1cn mid1cp pren tail1c vss sg13_lv_nmos w=16u l=0.13u ng=8 ; fully steered by the 0.3 V prescaler swing
xtail1c tail1c gate1b vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ; 600 uA, 12 times the reference

* The last stage is a two-input multiplexer on shared loads: stage 1 in
* divide-by-two mode, the prescaler's output in divide-by-four mode. Each
* input's tail mirror is connected to the reference through a transmission
* gate or held off, so the multiplexer adds no device to the signal path of
* either mode. With both tails off (lo_hold) the outputs sit at vdd and the
* divider sees a stopped clock.
xload2p vdd outp vss rppd w=2.4u l=2.3u b=0 ; 250 ohm, 0.6 V swing at 2.4 mA
xload2n vdd outn vss rppd w=2.4u l=2.3u b=0 ; 250 ohm, 0.6 V swing at 2.4 mA
xpair2p outn mid1p tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; full switching from the 0.5 V stage 1 swing
xpair2n outp mid1n tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; full switching from the 0.5 V stage 1 swing
xtail2 tail2 gate2 vss vss sg13_lv_nmos w=96u l=0.5u ng=16 ; 2.4 mA, 48 times the reference
xspare2p outn mid1cp spare2 vss sg13_lv_nmos w=24u l=0.13u ng=12 ; the prescaler input, 1.5 times the stage 1 input for its lower common mode
xspare2n outp mid1cn spare2 vss sg13_lv_nmos w=24u l=0.13u ng=12 ; the prescaler input, 1.5 times the stage 1 input for its lower common mode
xsparetail2 spare2 gate4 vss vss sg13_lv_nmos w=96u l=0.5u ng=16 ; 2.4 mA in divide-by-four mode

* stage and multiplexer select
xinvprep preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvpren preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpass1n ibn preb gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; carries no dc current
xpass1p ibn pre gate1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; the reference sits near the nmos threshold at ss_cold
xoff1 gate1 pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tail held off
xpass1bn ibn pre gate1b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; carries no dc current
xpass1bp ibn preb gate1b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; the reference sits near the nmos threshold at ss_cold
xoff1b gate1b preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tail held off
xinv2p mux2b mux2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv2n mux2b mux2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4p mux4b mux4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv4n mux4b mux4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpass2n ibn mux2 gate2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; settles the 0.7 pF tail gate within 2 ns
xpass2p ibn mux2b gate2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; the reference sits near the nmos threshold at ss_cold
xoff2 gate2 mux2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tail held off
xpass4n ibn mux4 gate4 vss sg13_lv_nmos w=8u l=0.13u ng=1 ; four times the divide-by-two gate, the 0.7 pF tail gate within 2 ns of a stiff reference at ss, 85 C
xpass4p ibn mux4b gate4 vdd sg13_lv_pmos w=16u l=0.13u ng=1 ; the reference sits near the nmos threshold at ss_cold
xoff4 gate4 mux4b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tail held off

* Clock-present detector. The divider's clock is AC-coupled, so a few ns
* after 2flo stops both of its clock gates sit at one bias and its latches
* run on as a ring. The input gates here carry the coupled 2flo, about 0.5 V
* a side at every corner, so one of the two sensors is well on in each half
* period and holds det high. At rest both gates sit at the center, 0.25 vdd
* below vdd, where the replica and the sink hold det low, and idle closes
* the divider's quench loads. lo_hold closes them too, because during a mode
* change the input still runs while the divider's clock is stopped.
xsensep det gatep vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; below threshold at the center, on 0.5 V below it
xsensen det gaten vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; below threshold at the center, on 0.5 V below it
xreplicap refd center vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; twice the two sensors at rest, so det falls whatever their offset
xrefdiode refd refd vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 1:1 mirror of the replica onto det, long for matching
xrefmirror det refd vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 1:1 mirror of the replica onto det, long for matching
xdetsink det ibn vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; about 1 uA from the tail reference, so det falls within ns at -40 C, where the subthreshold currents are far smaller

* idle
xholdinvp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xholdinvn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidlep idle det vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; nand of det and not hold, idle high while 2flo is stopped or held
xidleholdp idle holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; nand of det and not hold, idle high while 2flo is stopped or held
xidlen idle det idlemid vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair, twice the width
xidleholdn idlemid holdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair, twice the width

.ends level_converter
