.subckt lo_driver input vgate gate nbias pbias vdd vss

* first stage bias legs, in parallel with the other three drivers
xfeedn vdd nbias vss rppd w=0.5u l=20u b=0 ; 10 kohm
xdioden nbias nbias vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; 1/7.3 of the first stage nmos
xfeedp pbias vss vss rppd w=0.5u l=14u b=0 ; 7 kohm, more current than the nmos leg so the chain rests high
xdiodep pbias pbias vdd vdd sg13_lv_pmos w=0.2u l=0.2u ng=1 ; 1/20 of the first stage pmos

* The nmos and pmos gates are coupled apart and biased near their own
* thresholds, because at ss_cold the two thresholds add up to more than vdd
* and a self-biased inverter would rest below both. The bias nets are shared
* by all four drivers, so that a diode's offset moves every phase alike.
* With the input at rest the pmos is the stronger device, so every
* driver output sits high while 2flo is stopped and at power-up. A stronger
* pmos makes the first stage switch higher on the slow rising edge of the
* divider output and raises the nmos threshold term, so the pmos is only as
* strong as rests the first stage above 0.58 V at every corner.
xcouplen input ngate cap_cmim w=6u l=6u ; 55 fF, keeps the load on the divider at the earlier driver's
xcouplep input pgate cap_cmim w=6.5u l=6.5u ; 65 fF, keeps the load on the divider at the earlier driver's
xbiasn ngate nbias vss rppd w=0.5u l=40u b=0 ; 20 kohm
xbiasp pgate pbias vss rppd w=0.5u l=40u b=0 ; 20 kohm

* The timing devices are drawn as separate instances of two fingers with a
* shared drain, so each pair gets its own length draw without more drain
* area than one device of the same finger count. The third stage, whose
* length terms are the smallest, uses four-finger instances to keep the
* whole-circuit runs short.

* first stage
xfirstn1 first ngate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xfirstn2 first ngate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xfirstp1 first pgate vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2 ; l = 0.2 um for a third of the length error at 0.13 um
xfirstp2 first pgate vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2
xfirstp3 first pgate vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2
xfirstp4 first pgate vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2
xfirstp5 first pgate vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2

* The second and third stage pmos stay at 0.13 um. At 0.2 um the gate area
* they need loads the first stage, which is fixed by the divider load, and
* the slower first edge costs more in the thresholds than it saves in length.
* Stage two leans to its nmos, so the first stage rest level clears its
* threshold with margin.
xsecondn1 second first vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xsecondn2 second first vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xsecondn3 second first vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xsecondp1 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xsecondp2 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xsecondp3 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xsecondp4 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xsecondp5 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xsecondp6 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xsecondp7 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xsecondp8 second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2

* third stage, drives the switch gates through the coupling cap
xthirdn1 drive second vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xthirdn2 drive second vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xthirdp1 drive second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xthirdp2 drive second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xthirdp3 drive second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xthirdp4 drive second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xthirdp5 drive second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xthirdp6 drive second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xthirdp7 drive second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4

* switch gate coupling and bias
xcouple drive gate cap_cmim w=31u l=31u ; 1.45 pF, about 90 % of the drive reaches the switch gates at tt
xbias vgate gate vss rppd w=1u l=11u b=0 ; 2.9 kohm, 4 ns with the coupling cap

.ends lo_driver
