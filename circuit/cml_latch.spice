.subckt cml_latch dp dn clkp clkn qp qn vdd vss
xloadp vdd qp vss rppd w=1u l=4.5u b=0
xloadn vdd qn vss rppd w=1u l=4.5u b=0

xtrackp qn dp track vss sg13_lv_nmos w=8u l=0.13u ng=4
xtrackn qp dn track vss sg13_lv_nmos w=8u l=0.13u ng=4

xholdp qn qp hold vss sg13_lv_nmos w=6u l=0.13u ng=3
xholdn qp qn hold vss sg13_lv_nmos w=6u l=0.13u ng=3

xclockp track clkp vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xclockn hold clkn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends cml_latch
