LO quadrature phase over mismatch
=================================

The lo_phase row holds the LO quadrature phase error at the switch gates to ±2° at 3 sigma of mismatch, over 30 fixed-seed samples at the typical corner and 2.4 GHz LO. It is not met. The attempts on the first design are recorded first, then the redesign within the LO chain's allowance of 11 mA, each with the figure that it gave. A figure given as mean ± 3 sigma is the form that the sign-off prints.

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

Redesign within 11 mA
---------------------

The chain may draw up to about 11 mA at tt and 2.4 GHz LO, and its topology is free within its blocks. Its attempts are counted anew from here. The per-stage terms now come from ``tinsel_iq/lo_budget.py`` (``make lo-budget``), which writes the lo_phase deck of a nominal ``signoff sim`` run once for each device with that device alone moved, through copies of its parent subcircuits. A MOS device is moved by 2 sigma of the kit's own threshold, current factor and length mismatch (read from sg13g2_moslv_mismatch.lib), and an rppd by 2 sigma of its sheet resistance through the model's own mismatch switch. Half the change in phase_err_deg is the device's term. The terms are summed in quadrature, the two sides of a pair as one stage, and one driver (xdriverip) stands for all four with a weight of 4. Delays, slopes and currents along the edge path of loip come from ``tinsel_iq/lo_stages.py``, which reruns the same deck with the path's nodes saved and measures each node's crossings at the middle of its own swing over the last four LO periods.

On the first cut as it stands (drivers resting high, merged core) the tool gives 1.245° of sigma: level converter 0.135°, divider 0.67° (0.45° from each latch's clock devices) and drivers 1.04° (``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --at flo=2.4e9 --samples 0``, then ``python3 -m tinsel_iq.lo_budget`` on that run with its default devices). That is within 4 % of the 1.29° of the budget above and of the 1.21° of its 30 samples.

Variants
~~~~~~~~

Each block was redesigned in its own working tree against the first cut of the others, and judged by the budget at tt before any samples were run.

.. list-table::
   :header-rows: 1

   * - Block
     - Variant
     - Budget at tt, 2.4 GHz LO
     - Other figures
   * - driver
     - pseudo-differential first stage (a tail-less NMOS pair on both divider outputs into a PMOS mirror), two inverters with L = 0.2 µm PMOS as finger pairs
     - 0.635° for the four drivers, 0.50° of it the first-stage pair's thresholds
     - 0.966 V of gate fundamental at ss_cold and 1.009 V at ss_hot (2.5 GHz LO), so not kept
   * - driver
     - the same with a tailed first-stage pair and a skewed gate bias
     - about 0.67°, with the tail in triode and 0.39° from the mirror's length errors
     - not kept
   * - driver
     - three AC-coupled inverter stages as before, every device written as two-finger instances (each with its own length draw and no more drain area than one device of the same finger count), the first-stage PMOS at L = 0.2 µm, a harder first-stage bias and a second stage that leans to its NMOS
     - 0.583°: first stage 0.469°, second 0.314°, third 0.148°
     - 1.153 V at ss_hot and 1.187 V at ss_cold (2.5 GHz LO), 4.21 mA for the four drivers, rests high at every corner and crossing
   * - divider
     - tailed CML latch with a differential clock pair (24/0.2 µm) over a tail source
     - 0.36° a latch (clock 0.24°, tail 0.18°, track 0.17°), after a wider hold pair and a 0.12 V clock bias shift
     - dead at ss_cold before that change (the latch sat balanced with its tail at 0.08 V)
   * - divider
     - the tailed latch with a 48/0.2 µm clock pair and a 16/0.13 µm track pair
     - 0.24° for one latch (clock 0.20°, track 0.14°), from the clock and track devices of one latch
     - stops dividing at 2.5 GHz LO at ss_hot and ss_cold, also with a 1.35 mA tail or a 0.2 V higher clock bias, so not kept
   * - divider
     - tail-less latch with 16/0.3 µm clock devices biased above threshold at 8 µA a square
     - 0.543°, level converter 0.097°
     - the divider free-runs while 2fLO is stopped (about 100 crossings a driver at ff, −40 °C, 1.32 V), so not kept
   * - divider
     - the same at 6.3 µA a square, and the level converter's last stage as a two-input multiplexer
     - 0.607° (0.412° from each latch's clock devices, 0.388° of it the track clock device's threshold), level converter 0.137°
     - 1.153 V at ss_hot, winds down after a stop, 4.64 mA for the level converter and divider

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Result at tt
   * - 1
     - the drivers as separate two-finger instances with a harder first-stage bias (the third driver variant above), behind the first cut's level converter and divider
     - ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30 -j 2``
     - sigma 0.964°, mean about −0.52°, mean − 3 sigma −3.41°; 8.50 mA; 1.153 V of gate fundamental at ss_hot and 2.5 GHz LO
   * - 2
     - attempt 1 with the new level converter (the multiplexer stage) and the tail-less latch at 6.3 µA a square
     - ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30 -j 5``, and ``--corner C --at flo=2.5e9 --samples 0 -j 1`` at each corner
     - sigma 0.941°, mean +0.023°, mean + 3 sigma +2.85°; nominal −0.027°, 8.87 mA; 1.363, 1.182, 1.156 and 1.499 V of gate fundamental at tt, ss_cold, ss_hot and ff_hot. With the third driver stage as seven PMOS and two NMOS four-finger instances in place of fourteen and four two-finger ones, which a demod run needs to stay near its CPU time, the same samples read sigma 0.867°, mean −0.187°, mean − 3 sigma −2.79° (best figure), and 1.188, 1.163 and 1.500 V at ss_cold, ss_hot and ff_hot. This form is kept.
   * - 3
     - attempt 2 with the remaining current spent on the clock: the level converter's first stage at 1 mA into 500 Ω and its last stage at 3.6 mA into 167 Ω with 24/0.13 µm pairs (the idle pair alike); beside it, the drivers with a balanced first stage whose rest state a keeper sets only when the input is static
     - nominal run at tt and 2.4 GHz LO, ``python3 -m tinsel_iq.lo_budget`` on the clock devices of one latch, and the gate fundamental at ss_hot and 2.5 GHz LO
     - 10.68 mA. The clock devices of one latch read 0.361° against 0.412°, so the divider would fall from 0.61° to about 0.54° and the chain to about 0.82°, still above the 0.66° that the row allows with no nominal error. The keeper driver's first stage read 0.415°, about 0.54° for the drivers, and its gate fundamental at ss_hot fell to 0.898 V. No samples were run, and neither change was kept.

Per-stage budget of the new chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain in the circuit files is the level converter with its last stage as the multiplexer of the divide-by-four path, the tail-less latch with larger clock devices biased above threshold, and the AC-coupled three-stage driver whose devices are separate instances. It draws 8.80 mA at tt and 2.4 GHz LO (2.88 mA in the level converter, 1.71 mA in the divider, about 4.2 mA in the four drivers and their bias), and its nominal error is −0.027°. Delays, slopes and currents are from ``python3 -m tinsel_iq.lo_stages`` on the nominal run ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --at flo=2.4e9 --samples 0``. The level converter and divider terms come from the budget of those two blocks with the first cut's drivers as their load, and the driver terms from the budget of the new drivers behind the first cut's divider, each on its own nominal run. The third stage's terms are from one instance of each group moved on the chain itself, scaled by the square root of the instance count.

.. list-table::
   :header-rows: 1

   * - Stage
     - Delay (ps)
     - Input slope (mV/ps)
     - Current (mA)
     - Stage sigma (°)
   * - level converter stage 1 (pairs 8/0.13 µm, 1 kΩ loads)
     - 16.8
     - 94.6 differential
     - 0.58
     - 0.02
   * - level converter stage 2, the multiplexer (pairs 16/0.13 µm, 250 Ω loads, second pair idle)
     - 27.0
     - 30.7 differential
     - 2.30
     - 0.135 (the idle pair 0.045)
   * - clock coupling to the latch clock gates
     - −0.9
     - 14.0 differential
     - 0
     - 0
   * - latch clock devices (16/0.3 µm, both latches)
     - 54.2 to the latch output
     - 11.9 differential
     - 1.71 for both latches
     - 0.583
   * - latch track and hold pairs and 800 Ω loads (both latches)
     - in the line above
     - 11.8 differential at the outputs
     - in the line above
     - 0.171
   * - driver stage 1 (NMOS 2 × 2/0.13 µm, PMOS 5 × 0.8/0.2 µm)
     - 40.9 rising, 46.2 falling
     - 7.1 falling, 5.0 rising, single-ended
     - 0.26 each
     - 0.469
   * - driver stage 2 (NMOS 3 × 3/0.13 µm, PMOS 8 × 1.5/0.13 µm)
     - 53.2 falling, 48.1 rising
     - 12.0 rising, 11.8 falling
     - 0.28 each
     - 0.314
   * - driver stage 3 (NMOS 2 × 8/0.13 µm, PMOS 7 × 4/0.13 µm)
     - 34.9 rising, 36.7 falling
     - 17.6 falling, 18.9 rising
     - 0.46 each
     - 0.189
   * - coupling to the switch gates, bias legs
     - −0.5
     - 28 to 31
     - 0.2 for the four bias legs
     - 0.01

The sum in quadrature is 0.86° of sigma: the level converter 0.137° (target 0.16°), the divider 0.61° (target 0.25°) and the four drivers 0.60° (target 0.35°). The 30 samples read 0.867°. The level converter's share is met in degrees, with the idle multiplexer pair in it, and its duty at the clock gates over the same samples reads 49.99 % with 0.071 % of sigma, 0.22 % at 3 sigma.

The first clean-clone sign-off of this chain lost the divider at ss, 85 °C and 1.08 V with bcs loads at 0.9 GHz LO (Design failures), and the latch hold pairs went from 6/0.13 µm to 8/0.13 µm. The 30 samples of that circuit, before the rest quench and the divide-by-four path, read a mean of −0.20° and a sigma of 0.870°, so −2.81° at mean − 3 sigma, with a nominal error of −0.027° and 8.84 mA, and the gate fundamental at 2.5 GHz LO is 1.193 V at ss_cold, 1.170 V at ss_hot and 1.499 V at ff_hot. While 2fLO is stopped at ff, −40 °C and 1.32 V the divider keeps switching, with 0.71 V peak to peak between its outputs from 5 ns after a stop to the restart, and 0.44 V with the 6/0.13 µm hold pair. This is listed as pending. The stage figures above are from the 6/0.13 µm hold pair, whose terms were 0.054° a latch.

At the band edges (``make lo-band``, 30 samples at tt) the kept chain reads a mean of −0.05° and a sigma of 0.228° at 0.7 GHz LO, so −0.73° and +0.64° at mean ∓ 3 sigma, and a mean of −0.20° and a sigma of 0.897° at 2.5 GHz LO, so −2.89°. The error grows with the LO frequency because each term is a time error. With a 0.7 GHz clock (0.35 GHz LO, the lowest of the divide-by-four path) the gate fundamental is 1.387 V at tt and 1.254 V at ss_cold, so every coupling in the chain passes it.

What the row still needs
~~~~~~~~~~~~~~~~~~~~~~~~

Three attempts of the redesign leave the row missed, and the kept chain reads −2.79° with 0.867° of sigma. It stays in the pending list with that figure. The budget accounts for the rest in two places.

The divider gives 0.61°. In each tail-less latch the track clock device is still the latch's tail, and its threshold sets when the latch starts to track (0.39° a latch at 1 sigma, six times the hold clock device's). Twice the first cut's clock device area at L = 0.3 µm took only 0.45° down to 0.41° a latch, because the added gate load slowed the clock at the gates from 15.3 to 11.9 mV/ps. A tailed latch with a differential clock pair puts the edge on the pair's offset and reached 0.29° a latch with a 48/0.2 µm pair, but a latch of that size either stops dividing at ss with a 5 GHz clock or, with a hold pair wide enough to divide there, oscillates by itself while 2fLO is stopped. 1.9 mA more in the level converter bought 12 % on the clock term.

The drivers give 0.60°, of which 0.47° is the first stage's NMOS threshold. The rest-high bias makes the first stage switch above the middle of the divider's slow rising edge (5.0 mV/ps), and the rest margin and that lean are the same quantity in a DC-coupled chain. Only a circuit that acts when the input is static, without loading the first stage's output while it runs, can separate them.

Closing the row needs the divider's clock term and the driver's first stage each cut by about half. For the divider that is a latch whose clock pair steers a real tail current with a steep clock and still rests when 2fLO stops; for the drivers it is a rest keeper that is off and unloaded while the LO runs. Both need current that the 11 mA no longer has (the chain draws 8.85 mA and the third attempt's clock stage alone took it to 10.7 mA). The Gm is the fallback that the plan names: about 30 % less Gm current would free about 2.5 mA, at the cost of drawing the core again.

Sample redraws from added devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the divider's rest quench the same 30 seeds read −3.38° and +3.08° (sigma 1.076°) where the chain before it read sigma 0.870°. The rise is a redraw of the samples, not a change of the circuit. Each sample is one random stream of the kit's mismatch models (four values for each MOS instance, three for each rppd, one for each cap_cmim), taken in the order in which ngspice expands the instances, so every device added to the level converter or the divider gives the devices after it new draws. The old chain with the same 16 devices added but tied to vss read −3.36° and +3.07°, and its samples match the new chain's within 0.019° (phase correlation 1.000), while the old and new chains' samples are uncorrelated (0.017). The per-stage budget of the divider and the converter reads 0.692° before and 0.693° after, with every detector and quench term below 0.001°, and the drivers' first stage 0.452° and 0.460°. A variance ratio of 1.53 on 29 and 29 degrees of freedom is within sampling (two-sided p of 0.26); 30 samples place sigma within 0.78 to 1.21 times its true value nine times in ten. The runs are ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --at flo=2.4e9 --samples 30`` on both chains, the dummy-device decks run seed by seed with the same ngspice, and ``python3 -m tinsel_iq.lo_budget`` on each nominal run with ``--devices 'xdivider.*' 'xconverter.*'``. The divide-by-four path adds devices ahead of the drivers again, so its samples are another draw of the same statistic. They read −3.42° and +3.13° at mean ∓ 3 sigma (sigma 1.09°) in the clean-clone CI run with that path. Its second stage and the bias reservoirs, added for ÷4 mode at ss, 85 °C, 1.08 V with bcs passives, redraw them again, and the circuit as it stands reads −2.96° and +3.02° (sigma 0.998°, mean +0.03°) in the clean-clone CI run named in the README.
