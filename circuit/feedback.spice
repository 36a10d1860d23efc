.subckt feedback inp inn outp outn vss
xresistorp inp outn vss rppd w=2u l=16.8u b=0 ; 2.2 kohm
xresistorn inn outp vss rppd w=2u l=16.8u b=0 ; 2.2 kohm
xcapacitorp inp outn cap_cmim w=40u l=40u ; 2.4 pF, pole at 30 MHz with rf
xcapacitorn inn outp cap_cmim w=40u l=40u ; 2.4 pF, pole at 30 MHz with rf
.ends feedback
