.subckt divider clkp clkn ip in qp qn idle ibn vdd vss

* Clock gate bias. When the multiplexer's tail switches on after lo_hold its
* outputs fall by about 0.27 V, and the couplings carry that step onto the
* clock gates. The reservoir keeps the diode node from following, so the
* gates come back to their bias through the bias resistors alone.
xdiode ibn ibn vss vss sg13_lv_nmos w=2.4u l=0.3u ng=1 ; 6.3 uA a square at 50 uA, same l as the clock devices
xreservoir ibn vss cap_cmim w=45u l=45u ; 3 pF, about two and a half times the two couplings

* The coupling must settle within the bench's 20 ns from the start of the
* clock, because an offset left between the two clock gates moves the clock
* duty and with it the quadrature.
xcouplep clkp phasep cap_cmim w=20u l=20u ; 600 fF, about five times the two clock gates
xcouplen clkn phasen cap_cmim w=20u l=20u ; 600 fF, about five times the two clock gates
xbiasp phasep ibn vss rppd w=0.5u l=5u b=0 ; 2.5 kohm, 1.5 ns with the coupling cap
xbiasn phasen ibn vss rppd w=0.5u l=5u b=0 ; 2.5 kohm, 1.5 ns with the coupling cap

* q tracks on clkp, i on clkn, so q is a quarter lo period ahead of i
xlatchq in ip phasep phasen qp qn vdd vss cml_latch
xlatchi qp qn phasen phasep ip in vdd vss cml_latch

* Quench. While idle is high (2flo stopped, from the level converter's
* detector) each output is loaded by 1.6 kohm to vss. That cuts the latches'
* gain to two thirds and lowers their outputs, so the ring that the
* AC-coupled clock would otherwise leave running stops, and the drivers'
* AC-coupled first stages are pushed further toward their rest-high state.
* Cutting the clock bias instead lifted the outputs by 0.2 V and flipped the
* drivers low during the stop. The clock bias is left alone, so the divider
* resumes at the first edge.
xrestip ip restip vss rppd w=0.5u l=3.2u b=0 ; about 1.6 kohm beside the 800 ohm load
xrestin in restin vss rppd w=0.5u l=3.2u b=0 ; about 1.6 kohm beside the 800 ohm load
xrestqp qp restqp vss rppd w=0.5u l=3.2u b=0 ; about 1.6 kohm beside the 800 ohm load
xrestqn qn restqn vss rppd w=0.5u l=3.2u b=0 ; about 1.6 kohm beside the 800 ohm load
xswitchip restip idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; on resistance small against the resistor
xswitchin restin idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; on resistance small against the resistor
xswitchqp restqp idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; on resistance small against the resistor
xswitchqn restqn idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; on resistance small against the resistor

.ends divider
