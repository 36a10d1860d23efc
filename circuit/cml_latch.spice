.subckt cml_latch dp dn clkp clkn qp qn vdd vss

* loads
xloadp vdd qp vss rppd w=2u l=6.2u b=0 ; 800 ohm, 0.5 V swing into the driver couplings, w for 0.5 % match
xloadn vdd qn vss rppd w=2u l=6.2u b=0 ; 800 ohm, 0.5 V swing into the driver couplings, w for 0.5 % match

* track pair
xtrackp qn dp track vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 100 uA/um, fits under vdd with the clock device at ss
xtrackn qp dn track vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 100 uA/um, fits under vdd with the clock device at ss

* hold pair
xholdp qn qp hold vss sg13_lv_nmos w=6u l=0.13u ng=3 ; loop gain above 1 with 800 ohm, lighter than the track pair
xholdn qp qn hold vss sg13_lv_nmos w=6u l=0.13u ng=3 ; loop gain above 1 with 800 ohm, lighter than the track pair

* The clock devices are also the tail. Their gates are AC coupled and biased
* from the divider's reference diode, so no tail device takes headroom at 1.08 V.
* The latch edge moves with the threshold difference of the two, so they get
* l = 0.2 um, past the steep part of the roll-off, and the area the clock
* slope can still drive.
xclockp track clkp vss vss sg13_lv_nmos w=12u l=0.2u ng=6 ; six times the reference diode
xclockn hold clkn vss vss sg13_lv_nmos w=12u l=0.2u ng=6 ; six times the reference diode

.ends cml_latch
