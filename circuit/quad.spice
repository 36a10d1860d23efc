.subckt quad inp inn lop lon outp outn vss
xsw1 inp lop outp vss sg13_lv_nmos w=36u l=0.13u ng=8 ; 20 ohm at vgate + vdd/2, w held down by cpar
xsw2 inn lop outn vss sg13_lv_nmos w=36u l=0.13u ng=8 ; 20 ohm at vgate + vdd/2, w held down by cpar
xsw3 inp lon outn vss sg13_lv_nmos w=36u l=0.13u ng=8 ; 20 ohm at vgate + vdd/2, w held down by cpar
xsw4 inn lon outp vss sg13_lv_nmos w=36u l=0.13u ng=8 ; 20 ohm at vgate + vdd/2, w held down by cpar
.ends quad
