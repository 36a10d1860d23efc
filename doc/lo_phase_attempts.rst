LO quadrature phase over mismatch
=================================

The lo_phase row holds the LO quadrature phase error at the switch gates to ±2° at 3 sigma of mismatch, over 30 fixed-seed samples at the typical corner and 2.4 GHz LO. It is not met. The attempts so far are recorded here with the figure that each gave. A figure given as mean ± 3 sigma is the form that the sign-off prints.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Result at tt
   * - 0
     - first cut: tail-less CML latch whose clock devices (8/0.13 µm) are the tail, three-stage drivers, a stand-in switch load
     - lo_phase with 30 seeds, the stand-in load
     - sigma 1.97°, mean −0.43°, 3 sigma 5.9°
   * - 1
     - level converter second stage at 1.5 mA with 400 Ω loads; clock devices 12/0.2 µm and 800 Ω latch loads; four-stage drivers with shared first-stage bias and L = 0.15 µm PMOS in the last two stages; the real quads, replica and bias as the load
     - lo_phase with extra measures, 30 seeds
     - sigma 1.47°, mean −0.63°, mean − 3 sigma −5.02°
   * - 2
     - level converter second stage at 2 mA; three-stage drivers with the shared bias; the rest as in attempt 1
     - ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt`` with its 30 samples
     - sigma 1.37°, mean −0.68°, mean − 3 sigma −4.79° (best figure)

The spread was split by a regression of the per-gate delays on every device's drawn mismatch values (attempt 1) and by a gate-length perturbation of the attempt 2 netlist. At tt the driver PMOS gate length gives about 1.1° of sigma, the other driver terms (mainly the first-stage NMOS threshold) about 0.65°, the divider about 0.45°, and the level converter's duty error 0.16°. The kit gives each device one gate-length error of 2 nm at 1 sigma whatever its width, which moves a 0.13 µm PMOS by 2.2 % in current, so the driver PMOS devices dominate. Longer PMOS devices lower that sensitivity (0.87 % at L = 0.2 µm) but need about twice the driver current for the same speed.

The row stays on the pending list with its best figure. The routes still open are a driver first stage that switches fast with symmetric edges, longer PMOS devices with more driver current, and a steeper clock at the divider's clock devices.

Redesign for the per-stage budget
---------------------------------

The lo_phase bench now loads the chain through the core cell (both Gm and both quads, biased as in the core bench) and also prints gate_fund_v, the lower fundamental amplitude at flo of the I and Q differential gate voltages. Without mismatch the first cut reads −0.26° at tt and 2.4 GHz LO, with 1.377 V of gate fundamental and 7.84 mA on the chain supply (``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --at flo=2.4e9 --samples 0``). Note that ``--samples 0`` alone runs only the lo_fundamental row, at 2.5 GHz, where the first cut reads −0.29° and 1.375 V.

Per-stage budget of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Delays, slopes and currents come from a nominal run at tt and 2.4 GHz LO: the lo_phase deck as signoff writes it for the command above, with the stage nodes and the stage devices' drain currents saved and read from the waveforms. A delay runs from the crossing of a stage's input to that of its output, each taken at the middle of its own swing (differential crossings for the CML stages), along the path of each edge at loip. The slope is the input's slope at that crossing. The currents are cycle averages over the last four LO periods.

The sigma terms come from one-device perturbation runs of the same deck without mismatch. Each device in turn had its threshold moved by 2 sigma (σ(ΔVth) = 3.9 mV·µm/√(W·L) NMOS, 2.2 mV·µm/√(W·L) PMOS), its current factor by 2 sigma (0.5 %·µm/√(W·L) NMOS, 0.33 %·µm/√(W·L) PMOS) and its length by 4 nm, through a copy of the kit's nominal lv model whose delvto, factuo and length offset are instance parameters. The change in phase_err_deg was halved to give the device's term, and the terms were summed in quadrature. Each load resistor was made 2 % wider, and its change per percent was scaled by the resistor's own sigma, taken from 300 instances of each size in one mismatch run at the typical corner with seed 1 (0.78 % at 2 × 2.3 µm, 0.46 % at 2 × 6.2 µm and 0.87 % at 1 × 3.85 µm). The drivers were perturbed in driver Ip only. The four drivers are identical and each moves the phase through its own gate alone, so their sum is twice the single driver's term. Both latches were perturbed. The cap_cmim mismatch is one draw for the whole circuit, and the coupling and bias resistors of the drivers and the divider carry no DC, so the couplings add no term.

.. list-table::
   :header-rows: 1

   * - Stage
     - Delay (ps)
     - Input slope (mV/ps)
     - Current (mA)
     - Threshold (°)
     - Current factor (°)
     - Length (°)
     - Loads (°)
     - Stage sigma (°)
   * - level converter stage 1 (pairs 4/0.13 µm, 1 kΩ loads)
     - 15.6
     - 95 differential
     - 0.57
     - 0.02
     - 0.00
     - 0.00
     - 0.00
     - 0.02
   * - level converter stage 2 (pairs 16/0.13 µm, 300 Ω loads)
     - 22.3
     - 29.9 differential
     - 1.98
     - 0.08
     - 0.03
     - 0.04
     - 0.16
     - 0.19
   * - clock coupling to the latch clock gates
     - −0.6
     - 18.8 differential
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch clock devices (12/0.2 µm, both latches)
     - 49.7 to the latch output
     - 15.8 differential
     - 1.74 for both latches
     - 0.66
     - 0.16
     - 0.01
     -
     - 0.68
   * - latch track and hold pairs and 800 Ω loads (both latches)
     - in the line above
     - 12.7 differential at the outputs
     - in the line above
     - 0.21
     - 0.06
     - 0.06
     - 0.01
     - 0.22
   * - driver stage 1 (four drivers)
     - 37.9 rising, 42.8 falling
     - 7.7 falling, 5.4 rising, single-ended
     - 0.18 each, and 0.08 each in the bias legs
     - 0.38
     - 0.15
     - 0.59
     -
     - 0.71
   * - driver stage 2 (four drivers)
     - 42.6 falling, 43.5 rising
     - 16.6 rising, 14.3 falling
     - 0.23 each
     - 0.20
     - 0.07
     - 0.62
     -
     - 0.66
   * - driver stage 3 (four drivers)
     - 33.2 rising, 33.0 falling
     - 22.5 falling, 21.3 rising
     - 0.48 each
     - 0.08
     - 0.03
     - 0.42
     -
     - 0.43
   * - coupling to the switch gates
     - −0.7
     - 26 to 31
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The sum in quadrature is 1.29° of sigma against the 0.46° target: the level converter 0.19° (target 0.16°), the divider 0.71° (target 0.25°) and the four drivers 1.06° (target 0.35°). The first cut's 30 samples read sigma 1.34°, mean −0.67°, mean − 3 sigma −4.68° (``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30 -j 4``), within the 13 % by which a 30-sample sigma scatters. In the level converter the second stage's load resistors give most of the term, because the clock devices switch on the single-ended levels that those loads set. One driver's edge moves by 0.53° (0.61 ps) at 1 sigma, and 0.47° of it is the PMOS length error of the three stages (2.1 % of current for 2 nm at 0.13 µm, times stage delays near 40 ps). The first stage's NMOS threshold adds 0.18°, since it turns the driver's slow single-ended input (5 to 8 mV/ps) into time on one edge only. In the divider the threshold of each latch's track clock device gives 0.46°, more than four times its hold clock device's term. Those devices are the latch tails and are biased near threshold, so the latch current, and with it the moment a latch starts to track, follows their threshold at the single-ended clock slope.

The nominal error splits as −0.21° at the divider outputs (the I/Q phase of the differential latch outputs in the same run) and −0.06° added by the drivers and gate loads, so the level converter and divider together miss the 0.2° by a little and the drivers hold it with room. The level converter's share was not separated from the divider's.

Reaching the target on the drivers needs each driver's edge within 0.175° (0.20 ps), a third of the first cut's. That means the first stage's NMOS threshold term halved (four times its area, or twice the input slope) and each stage's PMOS length term cut from about 0.3° to below 0.08°, which is some fifteen independently drawn fingers a stage at 0.13 µm, or L = 0.3 µm (0.42 % of current for 2 nm) with its extra delay paid for in current. The divider needs its track clock term cut by more than three, which takes about eleven times the clock device area at the same clock slope, or three times the slope. In either case the clock current grows in step, because the clock slope at a gate is set by the current that charges it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Result at tt
   * - 1
     - driver first stage made of two inverters at L = 0.3 µm, one from each divider output, with a weak cross-coupled pair between them; driver PMOS at L = 0.2 µm, NMOS at 0.13 µm; latch loads 500 Ω, track and hold pairs at L = 0.2 µm, clock devices 28/0.3 µm, 600 fF clock couplings
     - ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30 -j 2``
     - sigma 0.985°, mean about −0.80°, mean − 3 sigma −3.76°; duty sigma 0.054 %; 9.3 mA. At 2.5 GHz LO without mismatch the gates did not switch at ss_cold (0.04 V of fundamental) or ss_hot, so the circuit was not kept.
   * - 2
     - the first cut with every driver PMOS written as its separately drawn fingers and the totals unchanged, the first stage as three instances of 2/0.13 µm with one finger each, the second as three and the third as six instances of 4/0.13 µm with two fingers each
     - ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30 -j 4``, then ``--corner tt --at flo=2.4e9 --samples 0 -j 1`` and ``--corner ss_cold --at flo=2.5e9 --samples 0 -j 1`` in place of the last three options, and the same for ss_hot and ff_hot
     - sigma 1.17°, mean −0.40°, mean − 3 sigma −3.91°, with a duty mean of 49.928 % and sigma of 0.089 %. Nominal −0.27°, 1.376 V, 7.92 mA. At 2.5 GHz LO 1.204 V at ss_cold, 1.085 V at ss_hot (below 1.1 V) and 1.514 V at ff_hot, so the circuit was not kept. One instance of the same total is the first cut, which reads sigma 1.34°, mean −0.67°, mean − 3 sigma −4.68° over the same 30 samples.
   * - 3
     - attempt 2 with the first-stage PMOS as three instances of 2/0.13 µm with two fingers each, latch loads of 530 Ω (2 × 4.1 µm), track pairs of 12/0.13 µm, hold pairs of 9/0.13 µm, clock devices of 18/0.2 µm (nine times the reference diode) and clock couplings of 440 fF (17 × 17 µm), with the level converter as in the first cut
     - the same four commands as attempt 2
     - sigma 1.00°, mean −0.81°, mean − 3 sigma −3.82° (the best figure that meets lo_fundamental), with a duty mean of 49.751 % and sigma of 0.059 %, so 0.43 % at 3 sigma. Nominal −0.83°, 1.376 V, 8.69 mA. At 2.5 GHz LO 1.210 V at ss_cold, 1.181 V at ss_hot and 1.515 V at ff_hot. With the driver PMOS as single instances of the same totals (6, 12 and 24 µm with 6, 6 and 12 fingers) the same 30 samples read sigma 1.31°, mean −0.96°, mean − 3 sigma −4.88°. The circuit was not kept.

A nominal run of attempt 1 at tt (the lo_phase deck without mismatch, with crossing and slope measures added) gave stage delays of 80 ps (first stage), 93 ps (second) and 61 ps (third) for a rising gate edge, against a differential divider slope of 10.3 mV/ps and a clock slope of 8.5 mV/ps at the latch clock gates. With delays of that size the delay × sigma of current terms dominate the budget even at the longer gate lengths, so the chain needs stages near 25 ps, which means more driver current than the allowance gives at these device areas.

Attempts 2 and 3 were sized from the budget above. Each device written as several instances stands for separately drawn fingers, each with its own length error, as Magic extracts them. The first try at attempt 2 also took the PMOS of the first two driver stages to L = 0.2 µm (W × 1.5), doubled the first-stage NMOS and drew every finger as its own single-finger instance. It read 1.147 V of gate fundamental at tt, and 0.006 V at ss_cold and 0.002 V at ss_hot at 2.5 GHz LO, where at ss_hot the first stage's output swung 0.47 V about 0.33 V and the second stage no longer switched (nominal runs with the same commands as attempt 2), so no samples were run on it. Attempt 2 as recorded keeps the first cut's sizes and only splits the driver PMOS. Its sigma fell from 1.34° to 1.17°, against the 1.02° that the budget gives when the three PMOS length terms shrink by √3, √3 and √6. It lost the gate fundamental at ss_hot, because three single-finger devices carry more drain area than one three-finger device, on the node that limits the chain at ss_hot, where the first cut has only 48 mV of margin (1.148 V, ``signoff sim signoff/tinsel_iq.toml lo_phase --corner ss_hot --at flo=2.5e9 --samples 0 -j 1``).

Attempt 3 draws the first-stage PMOS as finger pairs, which share their drains and have less drain area than the first cut's device, and gives the divider 1.5 times the current and 1.5 times the clock device area. It meets lo_fundamental at every locked corner with more margin than the first cut, and its sigma of 1.00° is the lowest of the attempts. The separately drawn fingers are worth 1.31° against 1.00° of sigma on it. The same perturbation runs on attempt 3 give 0.94° of sigma, with the level converter's 0.19° taken from the first cut, since it was not changed and not rerun. The four drivers give 0.68°, and the largest term in each is now the first-stage NMOS threshold (0.18°), beside the PMOS length terms of 0.15° (first stage, three instances), 0.17° (second stage, three) and 0.08° (third stage, six). The divider gives 0.62°, of which 0.58° is the clock device thresholds (about 0.40° from each track clock device). Its nominal error of −0.83° is four times the 0.2° that the row needs, and the duty at the clock gates moved with it from 49.93 % to 49.75 %. The cause of that shift was not isolated. A first try at attempt 3 also ran the level converter's second stage at 3 mA into 200 Ω with 24/0.13 µm pairs. The larger pairs slowed the first stage's output from 29.9 to 15.7 mV/ps and the clock at the latch gates from 18.8 to 15.5 mV/ps, and it read −1.02° nominal with a duty of 49.70 % (nominal runs with the same commands), so the level converter went back to the first cut before the samples were run.

Three attempts of the new design were made and none meets the lo_phase row, so the first cut stays in place and the row stays pending. The budget accounts for the remaining sigma: the driver PMOS length errors, reduced but not removed by separately drawn fingers, and the thresholds of the divider's track clock devices, whose term falls by only √1.5 for the 1.5 times larger devices of attempt 3 at the same clock slope. Closing the row needs the driver and divider changes named at the end of the budget, with a clock current that grows with the clock device area, and a nominal error held within 0.2° block by block as that load grows.

After these attempts the first cut's driver bias changed so that every driver rests high while 2fLO is stopped (the first stage's pmos bias diode 0.7 µm wide against 1 µm), and the merged core gained the outer fringe of its fingers. The first cut then reads sigma 1.21°, mean −0.69°, mean − 3 sigma −4.33° over the same 30 samples, and 1.153 V of gate fundamental at ss_hot and 2.5 GHz LO (``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30 -j 4`` and ``--corner ss_hot --at flo=2.5e9 --samples 0 -j 1``). The attempts above were run on the earlier bias and were not rerun.

A duty error of the clock into the divider does not turn into I/Q phase error by the rule of 180° times the duty error on this divider. One sigma of threshold on a first-stage pair device of the level converter moved the duty at the clock gates by 0.033 % and the phase by 0.012°, against the 0.06° that the rule gives, while one sigma of a second-stage load moved the duty by 0.01 % and the phase by 0.11°. The clock devices switch on their own single-ended gate voltages, not at the differential crossing that the duty measure uses, so the level converter's duty figure does not bound its share of the phase error.

The level converter's duty at the clock gates reads 49.93 % nominal and 0.089 % of sigma on the first cut, about 0.34 % at 3 sigma with the offset, against its budget of 0.25 %. One attempt took the first-stage pairs from 4/0.13 µm to 8/0.26 µm, four times the area. It read 49.92 % nominal and 0.073 % of sigma, about 0.30 % at 3 sigma, with the LO phase unchanged (sigma 1.23°, −4.40° at mean − 3 sigma), over the 30 samples of ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30 -j 6`` on a working copy. It was not kept, and the duty item stays on the pending list.
