.subckt cml_latch dp dn clkp clkn qp qn vdd vss

* loads
xloadp vdd qp vss rppd w=1u l=4.5u b=0 ; 1.23 kohm, slew limited at 5 GHz, so high r gives more swing
xloadn vdd qn vss rppd w=1u l=4.5u b=0 ; 1.23 kohm, slew limited at 5 GHz, so high r gives more swing

* track pair
xtrackp qn dp track vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 75 uA/um, fits under vdd with the clock device at ss
xtrackn qp dn track vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 75 uA/um, fits under vdd with the clock device at ss

* hold pair
xholdp qn qp hold vss sg13_lv_nmos w=6u l=0.13u ng=3 ; loop gain above 1 with 1.23 kohm, lighter than the track pair
xholdn qp qn hold vss sg13_lv_nmos w=6u l=0.13u ng=3 ; loop gain above 1 with 1.23 kohm, lighter than the track pair

* The clock devices are also the tail. Their gates are AC coupled and biased
* from the divider's reference diode, so no tail device takes headroom at 1.08 V.
xclockp track clkp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 5.3 times the reference diode, about 0.6 mA when on
xclockn hold clkn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 5.3 times the reference diode, about 0.6 mA when on

.ends cml_latch
