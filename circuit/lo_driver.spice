.subckt lo_driver inp inn vgate gate vdd vss
xfeedn vdd nbias vss rppd w=0.5u l=20u b=0
xdioden nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfeedp pbias vss vss rppd w=0.5u l=20u b=0
xdiodep pbias pbias vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

xcouplen inn ngate cap_cmim w=7u l=7u
xcouplep inn pgate cap_cmim w=7u l=7u
xbiasn ngate nbias vss rppd w=0.5u l=40u b=0
xbiasp pgate pbias vss rppd w=0.5u l=40u b=0

xfirstn first ngate vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xfirstp first pgate vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

xsecondn second first vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xsecondp second first vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5

xthirdn drive second vss vss sg13_lv_nmos w=14u l=0.13u ng=7
xthirdp drive second vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12

xcouple drive gate cap_cmim w=31u l=31u
xbias vgate gate vss rppd w=1u l=11u b=0
.ends lo_driver
