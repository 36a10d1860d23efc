.subckt prescaler clkp clkn outp outn on ibn vdd vss

* The clock comes from the level converter's own stage for the prescaler,
* 0.5 V a side on 500 ohm loads, so the couplings are smaller than the
* divider's to let that stage pass 5 GHz.
xcouplep clkp phasep cap_cmim w=12u l=12u ; 220 fF, about three times the two clock gates
xcouplen clkn phasen cap_cmim w=12u l=12u ; 220 fF, about three times the two clock gates
xbiasp phasep bias vss rppd w=0.5u l=10u b=0 ; 5.2 kohm, 1.1 ns with the coupling cap
xbiasn phasen bias vss rppd w=0.5u l=10u b=0 ; 5.2 kohm, 1.1 ns with the coupling cap

* clock bias from the divider's reference, or off
xonp onb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xonn onb on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpassn ibn on bias vss sg13_lv_nmos w=1u l=0.13u ng=1 ; carries no dc current
xpassp ibn onb bias vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; the reference sits near the nmos threshold at ss_cold
xoff bias onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clock devices off, outputs at vdd

* divide by two, toggling on rising clkp, so the output has half duty whatever the input's
xlatcha outn outp phasep phasen ap an vdd vss cml_latch
xlatchb ap an phasen phasep outp outn vdd vss cml_latch

.ends prescaler
