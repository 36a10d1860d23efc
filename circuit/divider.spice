.subckt divider clkp clkn ip in qp qn ibn vdd vss
xdiode ibn ibn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

xcouplep clkp phasep cap_cmim w=10u l=10u
xcouplen clkn phasen cap_cmim w=10u l=10u
xbiasp phasep ibn vss rppd w=0.5u l=20u b=0
xbiasn phasen ibn vss rppd w=0.5u l=20u b=0

xlatchq in ip phasep phasen qp qn vdd vss cml_latch
xlatchi qp qn phasen phasep ip in vdd vss cml_latch
.ends divider
