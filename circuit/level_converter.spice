.subckt level_converter inp inn outp outn ibn vdd vss
xcouplep inp gatep cap_cmim w=8u l=8u
xcouplen inn gaten cap_cmim w=8u l=8u
xbiasp gatep center vss rppd w=0.5u l=40u b=0
xbiasn gaten center vss rppd w=0.5u l=40u b=0

xupper vdd center vss rppd w=0.5u l=10u b=0
xlower center vss vss rppd w=0.5u l=30u b=0
xcenter center vss cap_cmim w=10u l=10u

xdiode ibn ibn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

xload1p vdd mid1p vss rppd w=1u l=7.5u b=0
xload1n vdd mid1n vss rppd w=1u l=7.5u b=0
xpair1p mid1n gatep tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xpair1n mid1p gaten tail1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xtail1 tail1 ibn vss vss sg13_lv_nmos w=8u l=0.5u ng=2

xload2p vdd outp vss rppd w=1u l=4.5u b=0
xload2n vdd outn vss rppd w=1u l=4.5u b=0
xpair2p outn mid1p tail2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xpair2n outp mid1n tail2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xtail2 tail2 ibn vss vss sg13_lv_nmos w=24u l=0.5u ng=4
.ends level_converter
