Design failures
===============

Each failure met while the blocks were sized is kept here with its cause and its fix. The figures come from the block benches (core, opamp, lo_phase) and the whole-circuit benches (demod, powerup, tia_loop), run in working copies on the version of the circuit that the note describes, at the typical corner unless a corner is named. They were not rerun on the final circuit, whose figures are in the README.

Core path
---------

Replica buffer away from vcm
   The vcm buffer in the replica settled at 0.45 V. Its 4/2 µm input pair needed 0.35 V of overdrive and starved the tail. The pair was widened and the mirror current density lowered.

Mirror ratios off by 20 %
   Single-finger devices of 4 µm and 12 µm did not mirror in the ratio of their widths, because of the narrow-width effect. Every ratioed pair now has equal finger widths and sets the ratio by the number of fingers.

Cpar of 515 fF
   The first Gm and quad put 720 µm of device width on each Gm output, and the gate-drain overlap alone was near 0.45 fF/µm. The NMOS pair went down to 200 µm, the switches to 36 µm, and the PMOS pair now sits behind a 150 µm cascode.

Cpar of 380 fF at ff_hot
   With its gate at vss the PMOS cascode fell into triode at 0.15 V of source-drain voltage. A small generator in gm now sets the cascode gate, near vss at ss_cold and about 0.17 V higher at ff_hot.

gm of 33 mS at ss_hot
   Both pairs were pushed into triode by saturated tails at 0.12 to 0.23 V. Both tails now run in triode at a few tens of millivolts, and copies of the pair over the tail in rf_input set the gate bias of each pair.

Gm common-mode loop with 9° of phase margin
   The first gm_cmfb crossed over at 25 MHz. The compensation capacitor was raised to 8.5 pF and the error-amplifier tail halved to 10 µA, which puts the crossover at 2 to 3 MHz, below the Rf·Cf pole.

Gm CMFB out of range at ss_hot
   The triode PMOS tail needs 110 to 130 µA in its gate diode at ss_hot, and the loop gain fell to 14 with 17 to 32 mV of common-mode error. The fixed share of the diode current went from 40 µA to 80 µA.

PMOS pair imbalance of 4.4 % at 3 sigma
   At L = 0.13 µm the kit's per-device length mismatch, which does not scale with area, dominated the pair. The pair moved to L = 0.2 µm, which gives about 1.5 %.

Gm branch current of 1.92 mA
   The diode-connected copy of the pair in rf_input ran at a higher drain voltage than the pair. The copy was narrowed to 4.7 µm, which restores 2.00 mA.

PMOS mirrors out of headroom at ss_cold
   The references in gm_cmfb and the replica ran at 10 µA/µm and left no source-drain voltage for their outputs. The reference current density was lowered four times.

False operating point in the core bench
   A 1 GΩ feed that broke the loop for the operating point, with the gate leakage of the 750 µm tail, left the outputs at 0 V. A 1 MΩ feed fixed it.

Power-up of the Gm gate bias
   The first power-up run at tt left the Gm outputs at the rail for the whole 400 ns run, with the LO running and stopped. The rf_input bias resistors of 10 kΩ and the coupling capacitors of 32 pF and 51 pF gave time constants of 320 ns and 510 ns, and each 50 µA bias copy had to charge 64 pF or 102 pF, so the NMOS pair stayed off while the PMOS tail pulled the outputs up. The bias copies now serve as references on small capacitors, a buffer with a strong pull-up drives each gate-bias net, and the bias resistors are 1 kΩ, which puts the high-pass corner at 3 to 6 MHz.

NMOS gate bias overshoot
   With the buffer's compensation capacitor to vss, the pull-up acted before the bias block's reference was up, and the NMOS gates overshot to 0.61 V. The capacitor (0.9 pF) now goes to vdd, which holds the pull-up off until then.

PMOS gate-bias buffer offset
   The two sides of the buffer's NMOS mirror sit 0.3 V apart, which gave 13 mV of offset. Mirror devices of L = 4 µm bring it to 5 mV at tt and 12 mV at ff_hot, which the Gm CMFB absorbs.

Slow switch gate bias
   The replica charged about 11 pF (its own decoupling and the four LO-driver coupling capacitors) from 40 µA and took 400 ns. Its source is now 120 µA, with a replica switch three times wider, and vgate settles in about 200 ns.

Gm CMFB windup
   While the gates charged, the control node of gm_cmfb was held at vss, and 10 µA into 8.5 pF needed about 360 ns to bring it back. Degeneration of the error-amplifier pair (21 kΩ each side) allows a 2 pF capacitor at the same crossover, and a 5 µA clamp keeps the node off vss. The clamp leaks under 0.1 µA at the working point, about 4 mV of Gm common mode.

Rectified switch current
   PSP's ids operating output is positive whichever way the channel conducts, so the first switch_dc averaged a rectified current (21 µA a switch at tt) while the TIA's input and output common modes differed by 1.8 mV. switch_dc now gives ids the sign of each switch's drain-source voltage at every time step, and reads −0.19 µA signed against 23.4 µA rectified at tt (``signoff sim signoff/tinsel_iq.toml switch_dc --corner tt`` on the schematic core).

Drawn Cpar of 318 to 328 fF
   The first drawn core kept the full-length Metal1 stripes of the kit's PCells on every drain and source, and the stripes of the Gm outputs coupled to the tail and cascode-source stripes beside them, about 51 fF a node. The layout script now keeps contacts and Metal1 only in a short window on those stripes, with drain and source windows offset, and the wiring on each Gm output is about 15 fF. The extraction is capacitance only, so the added diffusion resistance (about 1 Ω on the pair drains and 6 Ω on the cascode drains, by hand estimate) is not simulated.

Extracted core too slow
   Magic extracts every finger as a device, 724 devices against the schematic's 32, and demod on that netlist did not finish within 10 minutes. layout/merge_fingers.py merges the fingers of each device back into one instance and keeps every extracted capacitor.

Merged core 70 fF light on each Gm output
   The first merged netlist read 224.6 fF of Cpar at tt against 294.1 fF on Magic's finger-by-finger netlist. The kit's PSP cards set the outer fringe capacitance to cfrw/ng, so a device with ng fingers carries one finger's fringe, while each extracted finger, with ng = 1, carries its own. In one-device .ac decks at 2.4 GHz and tt, run in a working folder, one nmos of 200/0.4 µm read 39 fF less drain capacitance as one device of 40 fingers than as 40 fingers, which is 2e-16 F/µm × 200 µm × 39/40. An 8-finger nmos of 36 µm at a second bias and a 20-finger pmos of 100 µm read 6.3 and 9.5 fF less, as the same formula gives, on both the drain and the source. layout/merge_fingers.py now reads cfrw from the kit and adds the missing fringe as a fixed capacitor from the gate to each side of every merged device. The merged core then reads 294.0 fF at tt and 299.96 fF at ss_hot (``signoff sim signoff/tinsel_iq.toml core`` and the clean-clone sign-off run), against 294.1 and 299.99 fF on Magic's netlist in the same sign-off run, and a pytest case compares one merged device with its fingers in ngspice. Cpar is therefore met with 0.04 fF to spare at ss_hot.

TIA
---

Op-amp latched at the operating point
   With its inputs following its outputs through Rf, the PMOS input pair could cut off while the fixed NMOS loads held the outputs at vdd, a second stable state. A latch-escape comparator on the CMFB reference branch now pulls the first-stage outputs up when that branch carries more than 75 % of its tail. In normal operation it carries about 3 nA.

Earlier escape circuits
   A clamp from the tail gated by vcm was too weak, because the tail has little headroom. An NMOS on the sense node that pulled the load bias down made a new stable state at 0.8 V at ss_cold. A flag inverter made gmin and source stepping fail, so that ngspice fell back to a transient operating point.

CMFB pair short of headroom at ss_cold
   At 20 µm the CMFB pair needed 0.66 V of source-gate voltage and the escape could not trip. At 40 µm it runs in weak inversion.

Escape comparator without a decision
   An escape sink 0.8 µm wide mirrored only 80 % of the intended ratio. It now has the same 2 µm finger as its diode, with the threshold at 75 %, and its pull-ups are 16/0.13 µm, where 8/0.5 µm gave 171 µA against a 200 µA load at ss_cold.

Common-mode loop that read −180° at DC
   Broken inside the CMFB, the loop showed a positive path from the output CM through Rf, the inputs and the tail, with a gain of 6 to 23 of its own. The sense resistors now have pins of their own (sensep, sensen), tied to the outputs in the top level, and both TIA loops are broken at the outputs.

Low common-mode loop gain
   A tail of L = 0.5 µm left 14 dB of CM loop gain. At L = 2 µm the gain is adequate.

Miller zero resistor
   At 260 Ω the product gm1·Rz exceeded 1 and the loop gain levelled off above 0 dB. At 1/gm2 the margin was 7°. Rz trades phase margin at ff_hot against gain margin at ss_cold, and 425 Ω was chosen.

Longer input pair
   An input pair of L = 1.5 µm pulled the crossover down toward the Rf·Cf zero at 30 MHz and the margin fell to 44°. The pair went back to L = 1 µm.

.noise in a bench
   .meas does not work on noise plots, plot names move after ``reset``, and .noise stops when its input source has no AC value. The op-amp bench takes a two-point linear noise sweep, reads the values by index, and gives the source ``ac {noisy}``.

Differential gain margin of 3.3 dB at ss_cold
   Above the Miller zero the TIA loop gain flattened near β·gm1·(Rz − 1/gm2), about 0.75 with Rz = 425 Ω, and held there until the phase crossed −180° at 700 to 830 MHz. Rz went down to 254 Ω, which moves the zero to about 650 MHz and gives at least 7 dB of gain margin, for about 6° of phase margin at ff_hot.

TIA common-mode margin of 55.1° at ss_cold
   The sense resistors and the gate of the CMFB pair made a pole inside the common-mode loop. A 296 fF capacitor across each sense resistor carries the output common mode past it and gives at least 64°. At DC the sense is still the two resistors, so the offset of the TIA loop still matches that of the Gm loop.

Static TIA output common-mode error
   The first-stage loads were mirrored from a reference of their own, which did not track the tail over the corners, and the 1:1 CMFB trims could not correct the difference. The TIA output CM stayed 26 mV from vcm at ss_hot and 41 mV at ff_hot, so the power-up row failed there. A copy of one half of the input stage, with a cascode that holds the copy's drain at the driver's gate-source voltage, now sets the load gates, and the error is within 10 mV at every corner. A plain diode copy still left 33 mV at ff_hot, and a copy with 4 µm fingers against 8 µm load fingers mirrored 10 % off through the narrow-width effect.

Slow load bias at power-up
   The 12.5 µA copy needs about 200 ns to charge the 4.5 pF of load gates while the input pair holds the first-stage outputs high, and the TIA output sat at 0 V until 380 ns at ff_hot. Two small followers from the first-stage outputs charge the load bias while either output is high. Their gate-source voltage is at or below zero in operation.

LO chain
--------

Divider held balanced
   The level converter input is AC-coupled, so at the operating point both clocks are equal and a perfectly symmetric divider could sit at its balanced state. No bench injects a start pulse. In the lo_phase runs the divider left that state from the operating point's own residual imbalance, in whichever direction it gave, and two nominal runs at tt started it in opposite directions. The phase figure is signed on the gate voltages, so either start gives the same error.

Clock pair that did not steer
   A 0.4 V clock swing hung from vdd left the off clock device 0.64 V above the tail node, and the divider followed the clock. The clock low level must sit below the tail node plus a threshold.

Stacked latch starved at ss
   Data pair, clock pair and tail mirror did not fit under 1.08 V, the tail ran in triode at 0.04 to 0.09 V, and the swing was 0.2 V at 5 GHz. The clock devices became the tail, AC-coupled and biased from the reference diode.

Divider slew-limited at 5 GHz
   With 720 Ω loads the swing was 0.2 to 0.3 V. Loads of 1.23 kΩ at the same current fixed it.

First driver stage at ss_cold
   A self-biased AC-coupled inverter gave only 0.25 to 0.82 V out at 2.5 GHz from a ±0.26 V input. The NMOS and PMOS gates of the first stage are now coupled separately, each biased a little above its own threshold by a diode.

LO quadrature phase error over mismatch
   The first divider puts the clock devices in the place of the tail, so their threshold sets the latch current, and 10 mV on one clock device moved the phase 2.67°. Over 30 samples at tt the phase error was 5.9° at 3 sigma against 2°. The attempts that followed are recorded in LO quadrature phase over mismatch.

Conventional latch that did not start
   With a tail mirror under a clock pair under the track and hold pairs, the stack did not fit under vdd with the outputs balanced. The tail sat at 0.15 V at tt and 0.08 V at ss_cold, and the divider never started, so the tail-less latch was kept.

Long-channel PMOS in every driver stage
   Drivers with L = 0.2 µm PMOS had 188 ps of delay at tt and no gate swing at ss_cold and 2.5 GHz, because the first-stage PMOS was too weak. They went back to L = 0.13 µm.

PMOS differential first stage in the driver
   A first stage with a 0.4 mA tail slewed at 6.5 V/ns, which gave a 98 ps stage and 71 % duty at the gate. It was dropped.

Four-stage drivers
   An extra buffer stage added about 0.96 ps of its own mismatch, and the drivers went back to three stages.

Switch gates lifted past 1.65 V after a stop of 2fLO
   With the first driver stage balanced at rest, its output sat at 0.44 to 0.65 V while 2fLO was stopped and every driver rested low (operating point of four drivers with their shared bias, at the locked and crossing corners, in a working folder). Each gate recentred at vgate with its driver low, and the first rising edge after the restart lifted it by a whole coupled swing. At ss, −40 °C and 1.32 V, vgate also fell from 1.17 V running to 0.93 V stopped, and the gates reached 2.1 V (a copy of the lo_restart deck that signoff wrote for that corner, with the driver nodes saved), 1.67 to 1.68 V above the switch channels (``signoff sim signoff/crossings.toml lo_restart --corner ss_cold_hv`` and the earlier clean-clone sign-off run). The first stage's pmos bias diode is now 0.7 µm wide where it was 1 µm, so that at rest the pmos is the stronger device and every driver output sits high at each locked and crossing corner, and at sf and fs at −40 °C (the same operating-point deck). A 0.5 µm diode rested high more firmly but its skew cut the gate fundamental at ss_hot and 2.5 GHz LO to 0.88 V (``signoff sim signoff/tinsel_iq.toml lo_phase --corner ss_hot --at flo=2.5e9 --samples 0``).

Tailed latch dead at ss_cold
   A CML latch with a differential clock pair over a tail source (24/0.2 µm pair, 36/0.5 µm tail) sat balanced at ss_cold and 2.5 GHz LO, with its tail at 0.08 V and the data pair's source at 0.14 V, so the tail was in triode and the hold pair could not regenerate. A wider hold pair and a clock bias 0.12 V above the tail diode made it divide (1.14 V of gate fundamental at ss_hot), but its budget was still 0.36° a latch, so the tail-less latch was kept.

Wide clock pair that stopped dividing at ss
   A 48/0.2 µm clock pair with a 16/0.13 µm track pair halved the clock term of the tailed latch, but at ss_hot and ss_cold the divider's outputs sat exactly balanced at 2.5 GHz LO, also after a kick on ip. The other latch's wider track gates and the clock pair's drains loaded the outputs, and the smaller clock at the gates left current in the hold pair, so the ring's gain per cycle fell below one. A 16/0.13 µm hold pair restored it, but that latch then kept oscillating while 2fLO was stopped (1.06 V peak to peak at tt), so it was not kept.

Divider free-running with 2fLO stopped
   The tail-less latch with its clock devices biased at 8 µA a square had the best budget (0.543°), but with 2fLO stopped the two latches formed a ring oscillator, about 100 crossings a driver in every stop at ff, −40 °C and 1.32 V. At 5 µA a square it rested but gave 0.96 V of gate fundamental at ss_hot. The clock devices now rest at 6.3 µA a square. This note once said that the divider winds down there after a stop; with the 8/0.13 µm hold pair it did not, until the quench below. From 5 ns after each stop to the restart the divider's I outputs swing 0.71 V peak to peak at ff, −40 °C, 1.32 V (near 3 GHz) and 0.59 V at ss, −40 °C, 1.32 V, while at ss and ff, 85 °C, 1.08 V with bcs passives and 2.5 GHz LO they sit balanced (3 µV) and hold no state (copies of the lo_restart decks that ``signoff sim signoff/crossings.toml lo_restart`` wrote for each corner, with these measures added). The bench now prints the last 5 ns of each stop as figures, and before the fix below they read rest_div_v 0.438 V and rest_gate_v 0.228 V (the larger of loip and loqp) at ff, −40 °C, 1.32 V, and 0.294 V and 0.106 V at ss, −40 °C, 1.32 V (``signoff sim signoff/crossings.toml lo_restart --corner ff_cold`` and ``--corner ss_cold_hv``).

Divider that cannot rest behind an AC-coupled clock
   The clock reaches the clock devices through the 600 fF couplings, so within a few nanoseconds of any stop both clock gates sit at the same bias, the track and hold devices of both latches conduct at once, and the divider is a two-stage ring. The two latches alone, with their clock gates held at the bias and 30 fF loads (a standalone deck in a working folder), oscillate at tt and at ff, −40 °C. With the hold clock devices 100 mV above the bias, the waveforms show a relaxation, not a small-signal ring: while a latch holds, its held output decays from 0.77 V to nothing in about 250 ps as the hold pair's source falls from 0.39 V to 0.24 V, and then the input flips it. The likely cause is the hold clock device running out of drain voltage as the outputs' common mode falls. More hold current makes it worse: a 24 µm hold clock device gave 1.37 V peak to peak in place of 0.71 V at ff, −40 °C, and a 20 µm one 1.23 V. Four changes were tried in copies of the lo_restart and lo_phase decks, with the divider swapped for each variant.

   * Hold clock devices biased below the track devices (an ideal source in the copy). An offset of 40 mV left 36 mV peak to peak at ff, −40 °C and 50 mV left 4 mV (from 5 ns after each stop to the restart), but the gate fundamental at ss_hot and 2.5 GHz LO fell from 1.170 V to 1.154 V and 1.145 V, against the 1.15 V that keeps 50 mV over the row. With the track devices 10 to 30 mV higher as well, the divider sat dead at ss, 85 °C, 1.08 V with bcs passives and 0.9 GHz LO (under 0.1 µV of fundamental), and the track-to-hold offset is limited near 50 mV there. The window is about 10 mV wide across the three cases, so the offset was not kept.
   * A clock-present detector that pulls the divider's bias down when the clock is absent: two 0.5/0.13 µm PMOS on the level converter's outputs against a 2 µm replica at their common mode, an inverter, and an NMOS with 8 kΩ from the bias diode to vss. At ff, −40 °C it stopped the divider (under 1 mV in the last 5 ns of each stop, 1.22 V of largest gate-source voltage), at tt and 2.4 GHz LO it read −0.038° and 1.367 V, and at ss, 85 °C, 1.08 V with bcs passives and 0.9 GHz LO 1.224 V. At ss_hot and 2.5 GHz LO the level converter's outputs swing only 0.41 V about a common mode 0.23 V below vdd, the detector released the quench only between 8 and 20 ns into the run, and the gate fundamental read 0.57 to 0.63 V. Not kept.
   * The quench on the track devices alone, with separate couplings for the track and hold devices and 1/0.5 µm detector devices against a 3 µm replica. With the track gates at 0 V the two latches alone hold a state at ff and ss, −40 °C and at ss_hot. In the whole chain the divider still swung 0.06 V and 0.26 V peak to peak in the last 5 ns of each stop at ff and ss, −40 °C, and held no state (the detector's output during the stops was not measured), and it sat dead at ss_hot and 2.5 GHz LO. Not kept.

   * The first cut's quench on the divider's bias, with the detector moved to the level converter's input gates, where the coupled 2fLO swings about 0.5 V a side at every corner, and a 1 µA sink on the detector node, since at −40 °C the subthreshold currents of the replica alone took more than 10 ns to pull it down. The divider then stopped (0.06 mV and 0.19 mV in the last 5 ns of each stop at ff and ss, −40 °C, 1.32 V) and released within 0.15 ns of a start, with 1.162 V at ss_hot and 2.5 GHz LO. But cutting the bias lifted the divider's outputs by about 0.2 V during the stop (0.81 V running, 1.03 V stopped, at ff, 85 °C, 1.08 V), the AC-coupled first driver stages took the slow rise as an input and the drivers went low for about 12 ns before they came back high, lifting the gate to 1.35 V against vdd of 1.08 V as they did. The gates still moved 0.82 V in the last 5 ns of each stop there, and the largest gate-source voltage at ss, −40 °C, 1.32 V rose from 1.300 V to 1.354 V. Not kept.

   Fix: the same detector in the level converter, and in place of a cut in the bias, a 1.6 kΩ resistor from each divider output to vss through an NMOS switch that idle closes. The loads take the latches' gain to two thirds and pull the outputs down, not up, so the ring stops and the drivers are pushed further toward their rest-high state, and the clock bias does not move, so the divider resumes at the first edge. lo_restart reads 16 µV of divider swing over the last 5 ns of each stop at ff and ss, −40 °C, 1.32 V and 1 µV at ff, 85 °C, 1.08 V, the gates move 0.060, 0.066 and 0.042 V there, and the largest gate-source voltage is 1.199, 1.278 and 0.949 V (``signoff sim signoff/crossings.toml lo_restart`` at ff_cold, ss_cold_hv and ff_hot_lv). The lo_phase runs (``signoff sim signoff/tinsel_iq.toml lo_phase --samples 0`` at each corner and LO) at tt and 2.4 GHz LO read −0.032° and 1.366 V, at ss_hot and 2.5 GHz LO 1.163 V, and at ss_cold and 0.35 GHz LO 1.254 V; the demod run at ss, 85 °C, 1.08 V with bcs passives and 0.9 GHz LO gives 31.3 dB (``signoff sim signoff/crossings.toml demod --corner ss_hot_bcs --at flo=0.9e9``), and powerup at tt 378 ns (``signoff sim signoff/tinsel_iq.toml powerup --corner tt``). The lo_rest row of the crossings holds the divider's swing at rest to 10 mV at both cold corners.

Divider balanced at ss, 85 °C and 1.08 V with bcs loads
   The first clean-clone run of the sign-off with the redesigned chain failed the gain row at that crossing and 0.9 GHz LO with −79.5 dB. The divider's outputs sat balanced (0.000 V differential), because the bcs resistors lower the 800 Ω loads and with them the hold pair's loop gain, and with the slower 1.8 GHz clock each latch lost its state during hold. The corner's lo_phase deck with bcs passives read 9 nV of gate fundamental. The hold pair went from 6/0.13 µm to 8/0.13 µm, which gives 1.221 V there, 0.934 V at 2.4 GHz LO against 0.466 V, and 1.170 V at ss_hot and 2.5 GHz LO.

Differential first driver stage that lost the swing at ss
   A tail-less NMOS pair on both divider outputs into a PMOS mirror gave the drivers 0.635° in the budget, most of it the pair's thresholds at the slow single-ended gate slope, and 0.97 to 1.01 V of gate fundamental at ss, because the divider gives the pair only about 0.27 V at ss_hot. The AC-coupled inverter stage was kept.

Rest-high bias that sets the driver's first-stage term
   Every driver must rest high while 2fLO is stopped, so the first stage's PMOS leads at rest, and the stage then switches above the middle of the divider's slow rising edge, where its NMOS threshold becomes time on one edge (0.469° of the drivers' 0.583°). A balanced bias cut that term to 0.04 to 0.09°, but the drivers then rested low at every corner.

Prescaler clock beside the idle multiplexer pair
   The first prescaler took its clock from the level converter's stage 1, which also drives the multiplexer's divide-by-two pair. In divide-by-four mode that pair's tail is off, but its gate-drain capacitance still couples the 4fLO on its gates into the shared outputs, at the same point of every 2fLO crossing. The divider's clock then read 49.45 % duty and the nominal phase −0.76° at tt and 1.2 GHz LO (``signoff sim signoff/tinsel_iq.toml lo_phase_div4 --corner tt --at flo=1.2e9 --samples 0``), and a working copy with that pair's gates tied to vdd read 50.00 % and −0.004°. Fix: a stage of its own for the prescaler's clock on the converter's input gates, switched on in place of stage 1, so the idle pair's gates stay at vdd in divide-by-four mode. The same run then reads +0.143° and 50.29 %.

Prescaler stage too slow for 5 GHz at ss_hot
   The prescaler's stage first copied stage 1 at half its pair width (1 kΩ loads, 500 µA). Behind the prescaler's 220 fF couplings its outputs swung 0.27 V at ss_hot and 4fLO of 5 GHz, and the prescaler stopped dividing (10 nV of gate fundamental at 1.25 GHz LO, ``lo_phase_div4 --corner ss_hot --at flo=1.25e9``). With 500 Ω loads, 1 mA and stage 1's pair size it gives 1.242 V there, 1.248 V at ss_cold and 1.517 V at ff_hot.

Divider at rest in divide-by-four mode at ss, 85 °C and 1.08 V with bcs loads
   At that crossing the divider never left the rest that lo_hold puts it in, and did not divide from a start in ÷4 mode either: demod_div4 read −119.9 dB at 1.2 GHz LO and mode_change_div4 1.9·10⁻⁷ V of gate fundamental after the change, against 0.92 V in ÷2 mode before it (``signoff sim signoff/crossings.toml demod_div4`` and ``mode_change_div4``, ``--corner ss_hot_bcs --at flo=1.2e9``). In the LO chain alone (copies of the lo_phase_div4 deck, started in ÷4 mode or released from lo_hold at 15 ns) the prescaler's latches swung 0.60 V peak to peak differential at 4.8 GHz, the multiplexer's second input, a 16/0.13 µm pair driven straight from them, gave 0.58 V, and the divider's clock gates 0.49 V, against 0.64 to 0.74 V in ÷2 mode at the same corner and 0.63 V in ÷4 mode with wcs loads. With that clock the balanced state of the tail-less latches is stable. At 2.8 GHz the prescaler itself stayed balanced. A larger prescaler clock (stage 1b at 1.5 mA or 220 fF couplings at 390 fF) left the divider's clock at 0.49 to 0.55 V, since the latches are too slow at 4.8 GHz for more swing, and a 32/0.13 µm multiplexer pair loaded the prescaler down to 0.48 V; the divider divided only from about 0.66 V.

   Fix: stage 1c, a 1 kΩ stage at 600 µA with a 16/0.13 µm pair, between the prescaler and the multiplexer's second input, which went to 24/0.13 µm for the stage's lower common mode, and stage 1b at 1.5 mA, so that the prescaler starts at 2.8 GHz. The divider's clock then reads 0.75 to 0.78 V at 1.2 GHz LO at that crossing with and without five mismatch samples, and the chain divides from the release at 0.35 to 1.25 GHz LO at every locked corner and crossing. The wider idle pair costs 1 to 2 % of the divider's clock in ÷2 mode and 1.3 mV of gate fundamental at ss_hot and 2.5 GHz LO.

   The mode change then brought the gates to full swing only 14.5 ns after the release, which read 0.97 V over 10 to 35 ns after it. The ÷4 tail's 0.7 pF gate took its charge from the converter's 50 µA reference (0.35 V on the gate 1 ns after the release, 0.6 V after 15 ns), and the multiplexer's outputs, which fall by 0.27 V when the tail comes on, carried the step through the divider's couplings onto its clock gates, whose common mode fell from 0.56 V to 0.44 V and took about 10 ns to come back through the divider's 50 µA reference. A transmission gate four times as wide alone made it slower (16.4 ns), and a 750 Ω load on each multiplexer output while lo_hold is high, to hold its common mode, made it slower again (16 to 19 ns). A 3 pF reservoir on the converter's reference and another on the divider's, with the wider transmission gate, bring the gates up about 4 ns sooner in the chain alone, and mode_change_div4 reads 1.190 V there. The reservoirs add about 4,200 µm².

Whole-circuit run with d_cosim inside
   The mode-change bench first ran the control block's synthesized netlist through d_cosim inside the whole-circuit transient. At ss, −40 °C, 1.32 V that run took 23 CPU-minutes for 550 ns with 20 ps steps, and with gear integration it had not finished after 30 minutes. The first 100 ns of the whole circuit took 160 s of CPU with the control nets tied, 310 s with d_cosim under Icarus and 255 s under Verilator (working copies of the deck, one run each on a shared machine). Any XSPICE event-driven instance changes ngspice's step control: the nominal lo_phase deck at tt rejected 427 time points alone, and 2,849 to 2,874 with a digital inverter added between an input bridge, an output bridge or both, at about twice the CPU time. The control block's only inputs are clk, rst_n and div4, so its outputs do not depend on the analog circuit. The bench (``tinsel_iq/mode_change.py``) now runs the synthesized netlist through d_cosim on the same stimulus first and replays its four outputs into the whole circuit as piecewise-linear sources. The run with d_cosim inside stays as the bench mode_change_cosim, outside CI.

Model
-----

Transient fallback in the open-loop op-amp run
   The model's op-amp block run first measured the input admittance with the op-amp in open loop, and at ss_hot its operating point converged only by ngspice's transient fallback, which fails the bench (``signoff sim signoff/tinsel_iq.toml model_noise --at flo=2.4e9``). The open-loop copy now holds its operating point by unity feedback through 1 GH, an open circuit above 1 kHz, and is driven through 1 F.

TIA loop gain without the op-amp input
   The model's first loop gain A·Zs/(Zs + Zf) left out the op-amp's input admittance and read 36° of margin at ss_cold, against at least 63° from tia_loop. The PMOS input pair of 1000 µm² puts about 7 pF on each TIA input above 10 MHz, beside the 190 Ω that the switches and the Gm present. The model now takes the op-amp's input admittance from the same block run, and its margin reads 89° to 106° over the corners with the LO running, between the two states of tia_loop.
