.subckt cml_latch dp dn clkp clkn qp qn vdd vss

* loads
xloadp vdd qp vss rppd w=2u l=6.2u b=0 ; 800 ohm, 0.5 V swing into the driver couplings, w for 0.5 % match
xloadn vdd qn vss rppd w=2u l=6.2u b=0 ; 800 ohm, 0.5 V swing into the driver couplings, w for 0.5 % match

* track pair
xtrackp qn dp track vss sg13_lv_nmos w=10u l=0.13u ng=5 ; fully steered by the latch swing
xtrackn qp dn track vss sg13_lv_nmos w=10u l=0.13u ng=5 ; fully steered by the latch swing

* hold pair
xholdp qn qp hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ; holds at 0.9 GHz LO at ss, 85 C, 1.08 V with bcs loads
xholdn qp qn hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ; holds at 0.9 GHz LO at ss, 85 C, 1.08 V with bcs loads

* The clock devices are also the tail, with no tail device to take headroom
* at 1.08 V. The track device's threshold still sets when the latch starts
* to track, so both have twice the first cut's area. Their rest current is
* a compromise. At 8 uA a square the divider free-runs at ff_cold while 2flo
* is stopped, and at 5 uA a square the gate fundamental at ss_hot and 2.5 GHz
* falls to 0.96 V.
xclockp track clkp vss vss sg13_lv_nmos w=16u l=0.3u ng=8 ; 6.7 times the reference diode, 0.33 mA at rest
xclockn hold clkn vss vss sg13_lv_nmos w=16u l=0.3u ng=8 ; 6.7 times the reference diode, 0.33 mA at rest

.ends cml_latch
