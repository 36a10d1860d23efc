.subckt opamp inp inn outp outn sensep sensen vcm ibnload ibptail ibpout vdd vss

* bias diodes
xdiodetail ibptail ibptail vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ; 50 uA unit for the tail, cmfb and escape mirrors
xdiodeout ibpout ibpout vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 ; 50 uA unit for the output sources
xdiodeload ibnload ibnload vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ; copy of the driver vgs, same current density

* load bias
* A copy of one half of the input stage sets the load gates, so that the loads track the tail
* over corners. The loads lose about 0.15 % of current per 10 mV of vds, so the cascode holds
* the copy's drain at the driver vgs from the ibnload diode.
xgatesource cascodegate ibptail vdd vdd sg13_lv_pmos w=5u l=2u ng=1 ; 3 uA
xgatecopy cascodegate cascodegate ibnload vss sg13_lv_nmos w=5u l=1u ng=1 ; cascode vgs at its current density
xreplicatail replicatail ibptail vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ; 12.5 uA, 2 of the 96 tail fingers
xreplicainput loadbias vcm replicatail vdd sg13_lv_pmos w=40u l=1u ng=4 ; pair current density, so the tail vsd is copied
xcascode loadbias cascodegate loadcopy vss sg13_lv_nmos w=20u l=1u ng=2 ; 4 times xgatecopy for 4 times its current
xloadcopy loadcopy loadbias vss vss sg13_lv_nmos w=2u l=4u ng=1 ; one load finger
* The 12.5 uA copy alone takes 200 ns to charge the load gates at power-up, while the pair holds
* firstp and firstn high. The followers charge them from there, and their vgs is at or below zero in operation.
xkickp vdd firstp loadbias vss sg13_lv_nmos w=1u l=0.13u ng=1 ; start-up only
xkickn vdd firstn loadbias vss sg13_lv_nmos w=1u l=0.13u ng=1 ; start-up only

* input stage
xtail tail ibptail vdd vdd sg13_lv_pmos w=960u l=2u ng=96 ; 600 uA, l=2u for rout, 0.2 V headroom at ss_cold
xinputp firstp inp tail vdd sg13_lv_pmos w=1000u l=1u ng=100 ; weak inversion for 5 mS, 1000 um2 for 1/f
xinputn firstn inn tail vdd sg13_lv_pmos w=1000u l=1u ng=100 ; weak inversion for 5 mS, 1000 um2 for 1/f
xloadp firstp loadbias vss vss sg13_lv_nmos w=40u l=4u ng=20 ; 250 uA, 20 copies, low gm and large area for noise
xloadn firstn loadbias vss vss sg13_lv_nmos w=40u l=4u ng=20 ; 250 uA, 20 copies, low gm and large area for noise
xtrimp firstp cmdiode vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 50 uA under cmfb control, fast enough for the cm loop
xtrimn firstn cmdiode vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 50 uA under cmfb control, fast enough for the cm loop

* latch escape
* With the inputs high the pair is off and the fixed loads hold the outputs at vdd. The cmfb
* reference branch then carries its whole tail, escape falls and the pull-ups lift firstp and firstn.
xescapesource escape ibptail vdd vdd sg13_lv_pmos w=30u l=2u ng=3 ; 19 uA, trips at 75 % of the cmfb tail
xescapesink escape cmref vss vss sg13_lv_nmos w=2u l=2u ng=1 ; quarter of cmref, same finger as the diode
xescapep firstp escape vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; outruns the 250 uA load at ss_cold
xescapen firstn escape vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; outruns the 250 uA load at ss_cold

* output stage
xsourcep outp ibpout vdd vdd sg13_lv_pmos w=156u l=0.5u ng=26 ; 1.3 mA, includes 36 uA for the 10 kohm load
xsourcen outn ibpout vdd vdd sg13_lv_pmos w=156u l=0.5u ng=26 ; 1.3 mA, includes 36 uA for the 10 kohm load
xdriverp outp firstp vss vss sg13_lv_nmos w=200u l=0.13u ng=40 ; 19 mS at 1.3 mA, shortest l for fT
xdrivern outn firstn vss vss sg13_lv_nmos w=200u l=0.13u ng=40 ; 19 mS at 1.3 mA, shortest l for fT

* miller compensation
* Above the zero the loop gain flattens near beta*gm1*(rz - 1/gm2), so rz is held low enough
* to keep it under 0.5 up to the -180 degree crossing, which the loop reaches in the lo range.
xzerop firstp zerop vss rppd w=2u l=1.7u b=0 ; 254 ohm, zero near 650 MHz, 6 dB gain margin
xzeron firstn zeron vss rppd w=2u l=1.7u b=0 ; 254 ohm, zero near 650 MHz, 6 dB gain margin
xmillerp zerop outp cap_cmim w=28.5u l=28.5u ; 1.22 pF, gbw 400 MHz at ss_hot
xmillern zeron outn cap_cmim w=28.5u l=28.5u ; 1.22 pF, gbw 400 MHz at ss_hot

* common-mode feedback
xsensep sensep cmsense vss rppd w=0.5u l=40u b=0 ; 21 kohm, same sense network as the gm cmfb
xsensen sensen cmsense vss rppd w=0.5u l=40u b=0 ; 21 kohm, same sense network as the gm cmfb
* The bypass caps carry the output cm past the pole of the sense resistors and the cmsense
* gate. At dc the sense is the resistors alone, as in the gm cmfb.
xbypassp sensep cmsense cap_cmim w=14u l=14u ; 300 fF, for cm phase margin
xbypassn sensen cmsense cap_cmim w=14u l=14u ; 300 fF, for cm phase margin
xcmtail cmtail ibptail vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ; 100 uA
xcmsense cmdiode cmsense cmtail vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; weak inversion for headroom at ss_cold
xcmref cmref vcm cmtail vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; matches xcmsense
xcmdiode cmdiode cmdiode vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 1:1 with the trims
xcmrefdiode cmref cmref vss vss sg13_lv_nmos w=8u l=2u ng=4 ; matches xcmdiode

.ends opamp
