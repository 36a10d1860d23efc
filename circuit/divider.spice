.subckt divider clkp clkn ip in qp qn ibn vdd vss

* clock gate bias
xdiode ibn ibn vss vss sg13_lv_nmos w=2.4u l=0.3u ng=1 ; 6.3 uA a square at 50 uA, same l as the clock devices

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

.ends divider
