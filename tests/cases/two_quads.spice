.subckt quad inp inn lop lon outp outn vss
xs1 inp lop outp vss sg13_lv_nmos w=40u l=0.13u ng=20
xs2 inp lon outn vss sg13_lv_nmos w=40u l=0.13u ng=20
xs3 outp lon inn vss sg13_lv_nmos w=40u l=0.13u ng=20
xs4 inn lop outn vss sg13_lv_nmos
+ w=40u l=0.13u ng=20 ; continued line
.ends quad

.subckt gm gp gn outp outn vdd vss
xn1 outp gp tail vss sg13_lv_nmos w=20u l=0.3u
xn2 outn gn tail vss sg13_lv_nmos w=20u l=0.3u
xp1 outp gp ptail vdd sg13_lv_pmos w=40u l=0.3u
xp2 outn gn ptail vdd sg13_lv_pmos w=40u l=0.3u
.ends gm

* a top level with both paths
.subckt tinsel_iq rfp rfn lo2p lo2n vdd vss
xgmi rfp rfn gi1 gi2 vdd vss gm
xgmq rfp rfn gq1 gq2 vdd vss gm
xqi gi1 gi2 loip loin bbip bbin vss quad
xqq gq1 gq2 loqp loqn bbqp bbqn vss quad
xsense bbip vss 0 vss sg13_lv_nmos w=1u l=1u
.ends tinsel_iq
