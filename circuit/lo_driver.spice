.subckt lo_driver input vgate gate nbias pbias vdd vss

* first stage bias legs, in parallel with the other three drivers
xfeedn vdd nbias vss rppd w=0.5u l=20u b=0 ; 10 kohm, about 40 uA into the diode
xdioden nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one sixth of the first stage nmos
xfeedp pbias vss vss rppd w=0.5u l=20u b=0 ; 10 kohm, about 40 uA out of the diode
xdiodep pbias pbias vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ; 1/8.6 of the first stage pmos against 1/6 for the nmos, so the chain rests high

* The nmos and pmos gates are coupled apart and biased near their own
* thresholds, because at ss_cold the two thresholds add up to more than vdd
* and a self-biased inverter would rest below both. The bias nets are shared
* by all four drivers, so that a diode's offset moves every phase alike.
* With the input at rest the pmos is the stronger device, so every
* driver output sits high while 2flo is stopped and at power-up. Each gate
* then recentres with its driver high, and the first edge after a start
* pulls it down, not a whole swing above vgate.
xcouplen input ngate cap_cmim w=7u l=7u ; 75 fF, several times the nmos gate
xcouplep input pgate cap_cmim w=8u l=8u ; 97 fF, several times the pmos gate
xbiasn ngate nbias vss rppd w=0.5u l=40u b=0 ; 20 kohm, 1.5 ns with the coupling cap
xbiasp pgate pbias vss rppd w=0.5u l=40u b=0 ; 20 kohm, 1.9 ns with the coupling cap

* inverter chain
xfirstn first ngate vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; sized against the load it puts on the divider
xfirstp first pgate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; sized against the load it puts on the divider
xsecondn second first vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; taper of 2
xsecondp second first vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; taper of 2
xthirdn drive second vss vss sg13_lv_nmos w=14u l=0.13u ng=7 ; taper of 2.2, drives the switch gates through the coupling cap
xthirdp drive second vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; taper of 2.2, drives the switch gates through the coupling cap

* switch gate coupling and bias
xcouple drive gate cap_cmim w=31u l=31u ; 1.45 pF, about 90 % of the drive reaches the switch gates at tt
xbias vgate gate vss rppd w=1u l=11u b=0 ; 2.9 kohm, 4 ns with the coupling cap

.ends lo_driver
