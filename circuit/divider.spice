.subckt divider clkp clkn ip in qp qn ibn vdd vss

* clock gate bias, near threshold
xdiode ibn ibn vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ; same l as the clock devices

* clock coupling
xcouplep clkp phasep cap_cmim w=14u l=14u ; 300 fF, about four times the two clock gates
xcouplen clkn phasen cap_cmim w=14u l=14u ; 300 fF, about four times the two clock gates
xbiasp phasep ibn vss rppd w=0.5u l=20u b=0 ; 10 kohm, 3 ns with the coupling cap
xbiasn phasen ibn vss rppd w=0.5u l=20u b=0 ; 10 kohm, 3 ns with the coupling cap

* q tracks on clkp, i on clkn, so q is a quarter lo period ahead of i
xlatchq in ip phasep phasen qp qn vdd vss cml_latch
xlatchi qp qn phasen phasep ip in vdd vss cml_latch

.ends divider
