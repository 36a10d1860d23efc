Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding below is a failing case that was worked through with numbers, with the fix that went into the plan and the test or run in the project that covers it. The result column gives the state of that test on the first transistor-level circuit, at the typical corner unless a corner is named. A finding whose run needs the corners, the crossings or the drawn core stays open on the pending list (``signoff/pending``) until that run exists.

The runs named here were made with ``signoff sim signoff/tinsel_iq.toml BENCH --corner CORNER`` on the schematic netlists, with the kit's wire-load estimates.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - With vcm at vdd/2 the switch gate needs 1.17 V at ss_cold and 1.08 V, but the replica under its current source reaches about 0.96 V, so the switches idle below threshold and Ron rises 1.7 times.
     - blocks gain and noise margin
     - vcm is 0.3·vdd. The op-amp, the Gm CMFB and the replica buffer use long-channel PMOS input pairs. The headroom table was written with the kit's thresholds.
     - the headroom table (Headroom at ss_cold); demod and switch_dc at ss_cold; the crossing runs
     - The replica sits at 0.941 V at ss_cold, 0.08 V over the switch threshold; the rule's 0.1 V margin is missed by 1 mV. At ss_cold demod gives 34.9 dB at 2.4 GHz LO and switch_dc 1.2 %. The crossings are not run yet.
   * - R2
     - A level converter allowed 1 % of duty error at 3 sigma gives 1.8° of I/Q phase error, and 2.3° with the divider and drivers.
     - blocks lo_phase
     - 0.44 % of the 2fLO period (0.9 ps at 4.8 GHz) for the level converter at 3 sigma.
     - lo_phase row over 30 samples; the duty_pct figure of lo_phase in every sample
     - Not met. The level converter's duty error is 0.27 % of the 2fLO period at 3 sigma, within its share, but the divider and the drivers exceed theirs, and lo_phase reads −3.42° and +3.13° (mean ∓ 3 sigma of 30 samples at tt, clean-clone CI run with the ÷4 path) after three recorded attempts. The row stays pending.
   * - R3
     - The op-amp noise factor was written as 0.3, between the specification's sum (0.125) and the paper's equation (10) read with π outside (0.40). With 8 nV/√Hz at 100 kHz the flicker corner would be near 150 kHz.
     - blocks flicker
     - The model implements the specification's sum and states its derivation. The op-amp is sized against 0.40.
     - noise and flicker rows; a model test of the factor on a case computed by hand
     - Met. The model prints the first-order factor and the fuller factor (π/2)·(2π·fLO·Cpar/gm + 1/(gm·Rf) + 1/(gm·rout)), and the rows take the higher estimate. At 2.4 GHz LO the factors are 0.103 to 0.139 and 0.212 to 0.291 over the corners, against 0.218 to 0.299 from the transistor run with a tone in series with one op-amp input (model_gain), which lies up to 3 % above the fuller form. The noise estimate is at most 1.50 nV/√Hz and the flicker corner at most 40.8 kHz (both ss_hot), with the op-amp at 3.2 nV/√Hz white and 5.1 nV/√Hz at 100 kHz (tt). pytest holds both factors and the noise sum on cases computed by hand (tests/test_model.py). Figures from the release run, merged core.
   * - R4
     - The gain budget left out the Rf·Cf roll-off, the rf_input ratio and the Gm output resistance, which bring typical gain to 30 dB and the ss, bcs, 85 °C crossing to 27.8 dB.
     - blocks gain at the crossing
     - Every loss is budgeted at 10 MHz, Rf ≈ 2.2 kΩ with Cf ≈ 2.4 pF, Gm output resistance at least 1 kΩ, 29 dB at the crossing. The model includes the rf_input ratio and the Gm output conductance.
     - gain row; the ss, bcs, 85 °C crossing run; model_gain row
     - 33.9 dB at tt and 31.9 dB at ss_hot at 2.4 GHz LO, and at least 29.8 dB at the ss, bcs, 85 °C crossing, on the merged core. The Gm output resistance is 720 Ω, below its 1 kΩ budget, and gm falls 1.75 dB at ss_hot against the 1.2 dB budget. The model, with the rf_input ratio, rout, Cpar, Ron and the TIA loop gain, lies 0.20 to 0.73 dB above the transistors (model_gain row, release run).
   * - R5
     - With all four switches held on, the TIA loop's feedback factor stays below 0.05 and the margin reads about 90° whatever the op-amp does.
     - leaves stability unshown
     - tia_loop runs with the LO stopped at the replica bias and with one LO phase held on, and the lower margin counts.
     - pm_dm and pm_cm rows (tia_loop)
     - At least 63.3° (DM, ff_hot) and 64.9° (CM, tt) over the four corners. In this design the LO-stopped state is not the one of highest feedback factor, because the weakly conducting switches join the two TIA inputs through about 180 Ω a side. The held state sets the DM margin and the stopped state the CM margin. Both states are run, so the rows hold either way. The held state uses behavioural sources for the I LO drivers, so it is kept as a bound (C5).
   * - R6
     - 46 whole-circuit transients of 10 minutes each need 58 minutes on 8 cores.
     - slows CI
     - demod under 5 minutes, switch_dc and lo_phase under 1 minute a run.
     - CI wall time in the README's results
     - At tt in a whole sign-off run, with up to eight runs in parallel on 8 cores: demod 3.0 minutes, switch_dc 50 s, lo_phase 16 s, and powerup 6.8 minutes against its 5-minute target. The whole run took 15 minutes.
   * - R7
     - With the LO static the switches are nearly off, the Gm CMFB loop opens, the Gm outputs wind to a rail, and ngspice can fall back to a transient operating point without an error.
     - blocks every row at ss_cold
     - The replica keeps a switch conducting with the LO stopped. The Gm CMFB holds the Gm outputs within 50 mV of vcm with the LO stopped. A powerup bench runs with 2fLO running and stopped. The transient fallback counts as a failure.
     - powerup row; the fallback check in every transient's measurement
     - Each switch conducts about 300 Ω with the LO stopped and the Gm output CM is within 8 mV of vcm at every corner. The first powerup run failed, because the rf_input gate-bias nets charged too slowly (see Design failures). After the fixes (see Design failures) the Gm and TIA CMs settle within 20 mV of vcm in 378 ns at tt, 457 ns at ss_cold, 530 ns at ss_hot and 397 ns at ff_hot, against 1000 ns. No transient fell back to a transient operating point.
   * - R8
     - An AC-coupled self-biased inverter rests below both thresholds at ss_cold, so the first LO driver stage is 3 to 5 times slower there. LO speed was checked only at ss_hot.
     - blocks gain at ss_cold
     - The first driver stage and the divider swing are sized for ss_cold. The LO chain runs at 2.5 GHz LO at ss_cold and ss_hot as crossings.
     - lo_phase and demod at ss_cold; the 2.5 GHz crossing runs
     - The gate swing is 1.04 V at ss_cold and 2.4 GHz LO, and demod gives 34.9 dB there. The LO chain alone was run at 2.5 GHz LO at ss_cold (1.04 V) and ss_hot (1.00 V); the whole-circuit crossings are not run yet.

Second review of the plan
-------------------------

These cases were found later by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - S1
     - The binding gain row sits in the configuration of kind models, which judges schematics, and the drawn core gets only a Cpar row. A drawn core with 290 fF passes its Cpar row while the gain falls 0.5 dB below the schematic's.
     - hides a binding row
     - The core's configuration of kind analog gets its own gain row: the whole demodulator with the extracted core in place, at least 28 dB at 0.9 and 2.4 GHz LO at every locked corner.
     - the core's gain row, with the drawn core
     - Not built yet. The core is not drawn, and the rule stands in the description of its pending row.
   * - S2
     - The I/Q order was not stated, so a crossed LO pair, which mirrors the spectrum, would read about 0° against a nominal written around the circuit's own order.
     - passes a mirrored output
     - outi is 90° ahead of outq when RF is above LO, so that I + jQ holds the wanted channel at +IF. demod measures the phase error from that signed nominal, and lo_phase measures how far the Q gate voltage is ahead of the I gate voltage, less 90°, so a swapped pair reads 180°.
     - demod and lo_phase; pytest cases of the measurement code with a mirrored pair
     - Fixed. demod reads −0.05° at tt, lo_phase −0.27° without mismatch, and the measurement's own test of a mirrored pair reads 180°. Swapping the Q pair in the lo_phase deck read +179.96° on the first cut of the LO chain.
   * - S3
     - Cpar was not defined. Read as the wire capacitance alone, it gives an op-amp noise factor four times too small and passes an op-amp whose flicker corner is past the limit.
     - passes the noise and flicker rows falsely
     - Cpar is the total capacitance of one Gm output node, with the Gm and switch devices at their bias and the wires, and without the baseband side. It is measured by .ac, and the same figure serves the Cpar row and the model.
     - core bench (cpar_ff); the Cpar row and the model's input, with the drawn core
     - The merged core reads 294.0 fF at tt and 299.96 fF at ss_hot, and the same .ac run in model_noise gives the model its Cpar at each corner (release run).

Review of the first circuit and the revised plan
------------------------------------------------

The first circuit was read against its own runs, and the revised plan against the first circuit's figures. The runs named in the last column were made with ``signoff sim`` on the configuration named there, at the corners given, unless the sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R9
     - The lo_phase row holds the mean ± 3 sigma, and the first cut's mean is −0.68°, so a chain that just meets a 0.52° sigma budget still fails. The first cut reads −4.79° after three sizing attempts, because each driver PMOS at L = 0.13 µm carries one 2 nm length error whatever its width.
     - blocks lo_phase
     - A per-stage budget of about 0.46° of sigma, the nominal error held within 0.2°, and a new topology chosen from it.
     - lo_phase row over 30 samples; the design note LO quadrature phase over mismatch
     - Not met after three attempts of the new design, recorded in the design note LO quadrature phase over mismatch with the per-stage budget of the first cut. The budget sums to 1.29° of sigma against 0.46° (level converter 0.19°, divider 0.71°, four drivers 1.06°), mostly the driver PMOS length errors and the thresholds of the divider's track clock devices, and the first cut's nominal error is −0.21° at the divider outputs and −0.06° in the drivers. The best attempt that meets lo_fundamental (attempt 3: driver PMOS as separately drawn finger pairs, divider at 1.5 times the current and clock device area) read sigma 1.00° and −3.82° at mean − 3 sigma, with −0.83° of nominal error, so the first cut was kept. With its drivers resting high (R13) the first cut reads sigma 1.21° and −4.33° (``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30``, merged core), and the row stays pending with that figure.
   * - R10
     - A peak-to-peak swing check at 2.5 GHz LO passes a divider that toggles on every other edge, because the drivers square up whatever reaches them.
     - passes a dead LO at the band edge
     - An own row holds the amplitude of the fundamental at flo of each differential gate voltage, at least 1.1 V, at 2.5 GHz LO and every locked corner.
     - lo_fundamental row (lo_phase bench)
     - Met: 1.35 V at tt, 1.18 V at ss_cold, 1.11 V at ss_hot and 1.49 V at ff_hot (``lo_phase --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --at flo=2.5e9``, schematic core).
   * - R11
     - lo_phase included the schematic quads, so the drawn gate lines would never reach the binding LO row.
     - hides layout-made phase error
     - lo_phase and lo_restart drive the core cell, biased as in the core bench, so the layout key swaps in the extracted core. The core bench prints the capacitance of each LO gate net.
     - lo_phase row; core bench in the core configuration
     - The drawn gate nets carry 91.19 fF (loip, loqp) and 91.04 fF (loin, loqn) at tt, I equal to Q because the halves are mirror images (``signoff sim signoff/core.toml core --corner tt``).
   * - R12
     - Magic extracts each finger as a device, so the extracted core runs several times slower, and switch_dc expected exactly eight devices.
     - can time out the locked rows and CI
     - layout/merge_fingers.py merges each device's fingers back into one instance and keeps every extracted capacitor. switch_dc groups parallel devices into one switch.
     - the extracted demod and powerup run times; switch_dc with a finger-split case netlist
     - The extraction gives 724 devices against the schematic's 32, and demod on it did not finish in 10 minutes. Merged, it has 34 MOS devices, and the merger adds the outer fringe that the kit's cards keep for one finger only (C2). switch_dc finds eight switches in a finger-split case netlist (pytest). demod takes steps up to 10 ps and powerup up to 100 ps, which moved the gain by 0.02 dB and the settling by under 0.1 ns at tt (ngspice on the tt decks that signoff wrote, with only the step limit changed). The clean-clone run of .ci/run after the model benches were added, pinned to two cores, took 54.7 minutes and 106 CPU-minutes in all (user time), within the 150 CPU-minutes and the 120 minutes of a 2-core machine. The run times are given in the README.
   * - R13
     - The switch gates are AC-coupled, so the first edge after a stop of 2fLO can lift a gate by a whole swing above its bias, past the kit's 1.65 V.
     - overstresses the switch oxide at every LO start
     - Every driver rests high while 2fLO is stopped and at power-up, so each gate recentres at vgate with its driver high and the first edge after a start pulls it down. The first stage's pmos bias diode is 0.7 µm wide against 1 µm, which makes the resting pmos the stronger device at every corner. An own row in the crossings configuration holds the largest gate-source voltage of every switch, in a run that stops 2fLO three times and starts it again, to 1.65 V.
     - gate_vgs row (lo_restart bench) at ss and ff, −40 °C and 1.32 V
     - With the drivers resting low the row read 1.682 V at ss and 1.634 V at ff on the extracted core (clean-clone sign-off run of the crossings configuration). Resting high, it reads 1.552 V at ss and 1.476 V at ff on the merged core, in the clean-clone sign-off run and in ``signoff sim signoff/crossings.toml lo_restart --corner ss_cold_hv`` and ``--corner ff_cold``. A 0.5 µm diode gave 1.379 V at ss, but its skew cut the gate fundamental at ss_hot and 2.5 GHz LO to 0.88 V, and 0.7 µm gives 1.153 V there.
   * - R14
     - PSP's ids is positive whichever way the channel conducts, so switch_dc averaged a rectified current, 21 µA a switch at tt, while the real DC was under 1 µA.
     - measures the wrong figure for a binding row
     - switch_dc gives ids the sign of each switch's drain-source voltage at every time step.
     - switch_dc row and its 30 samples; pytest cases with a switch conducting both ways; the switch DC fault
     - On the schematic core, before the layout key (``signoff sim signoff/tinsel_iq.toml switch_dc --corner tt --samples 30``): −0.19 µA signed against 23.4 µA rectified at tt, 0.010 % of the branch current, and 0.95 % at 3 sigma. On the merged extracted core in the clean-clone sign-off run: 0.24 % at tt, 0.34 % at ss_cold and 1.13 % at 3 sigma.
   * - C1
     - The crossings of the specification's ranges had not been run.
     - leaves corners unshown
     - signoff/crossings.toml, run by ``make test``: ss at 85 °C and 1.08 V with bcs passives, ff at −40 °C and 1.32 V, ff at 85 °C and 1.08 V with bcs passives, with the gain, switch DC and three margin rows, and the gate stress row.
     - the crossings configuration
     - Met on the extracted core in the clean-clone sign-off run of the crossings configuration: gain at least 29.79 dB (ss, bcs, 85 °C, 2.4 GHz LO), switch DC at most 0.221 %, phase margins at least 65.3° (DM), 61.1° (CM) and 64.6° (Gm CM). The gate stress row is R13.
   * - C2
     - The gain rows were held on the schematic only, so a drawn core could lose gain unseen (S1).
     - hides a binding row
     - The core has its layout key in the locked configuration, so the gain rows simulate the extracted core. signoff/core.toml holds DRC, LVS, extraction and the Cpar row on the core alone.
     - gain rows; core configuration
     - The drawn core is clean in DRC and LVS. The first merged netlist read 224.6 fF of Cpar at tt against 294.1 fF on Magic's own, because the kit's PSP cards give a multi-finger device the outer fringe of one finger. The merger now adds the other fingers' fringe, and the merged core reads 294.0 fF at tt and 299.96 fF at ss_hot (``signoff sim signoff/tinsel_iq.toml core``). In the clean-clone sign-off run the gain on the merged extracted core is 33.9 dB at tt and at least 31.9 dB (ss_hot) at 2.4 GHz LO.
   * - C3
     - The schematic core measured 284 to 289 fF with 10 fF of estimated wire on each Gm output, so the drawn wiring had about 15 fF to spend.
     - blocks Cpar after layout
     - The drawn Gm output runs as one straight line from the pair's drains to the switch sources, and the PCells' Metal1 stripes are cut back to short windows.
     - Cpar row in the core configuration
     - 294.1 fF at tt, 291.4 fF at ss_cold, 300.0 fF at ss_hot and 298.7 fF at ff_hot on the extracted core, met with no margin at ss_hot.
   * - C4
     - lo_driver's port inp was connected to nothing, the design note on the divider's start described a pulse that no bench has, and the I/Q gain imbalance row had no mismatch run.
     - misleads readers; leaves a stretch row unshown
     - The port was removed. The note now says how the divider starts in the runs. A short .ac bench (iq_balance) gives the imbalance over 30 samples.
     - iq_imbalance_mismatch stretch row
     - On the schematic core (``signoff sim signoff/tinsel_iq.toml iq_balance --corner tt --samples 30``) −0.201 / +0.214 dB at mean ∓ 3 sigma, and on the merged extracted core in the clean-clone sign-off run −0.164 / +0.171 dB. The stretch row gates nothing.
   * - C5
     - The one-phase-held state of tia_loop, gm_loop and the core bench stands behavioural sources in for the LO drivers, which no row may use in or between the IP's blocks, and no bench checked the TIA loop with the real LO chain running.
     - leaves the running loop unshown
     - The held state stays as a bound, and the bench and the datasheet say so. tia_step runs the whole circuit as transistors with 2fLO running at 2.4 GHz and steps 5 µA a side into the I TIA inputs.
     - tia_step bench (``make loop-step``); the model's loop gain
     - At tt the differential step of 21.5 mV shows no overshoot (0.0006 %) and settles to 2 % in 30.5 ns, which a second-order loop gives with at least 76.3° of margin. The model's loop gain with the LO running crosses unity at 89 MHz with 92° of margin, between the stopped state (115° at 73 MHz) and the held state (66.8° at 137 MHz) of tia_loop. The step is a weak check, because the Rf·Cf pole at 30 MHz smooths it (``signoff sim`` of tia_step, tia_loop and model_noise at tt, merged core).
   * - C6
     - Found by a run, not by reading. The transistor run's op-amp factor lies above the fuller form at three of the four corners at 2.4 GHz LO (0.2988 against 0.2906 at ss_hot) and by 13 % at 0.9 GHz (0.143 against 0.127 at tt), so the higher of the two forms is not an upper bound of the op-amp term.
     - reads the noise a little low
     - None in the rows, which take the higher of the two forms. ``make noise`` prints the estimate with the transistor factor beside them, and the datasheet gives all three factors at each corner.
     - model_noise and model_gain benches; ``make noise LO=0.9e9``
     - With the transistor factor the estimate rises from 1.076 to 1.088 nV/√Hz at 0.9 GHz and tt (``make noise LO=0.9e9``), and by under 1 % at ss_hot and 2.4 GHz, against the 6 nV/√Hz row.

Review of the LO allowance and the modes
----------------------------------------

After every row but the LO phase was met, the plan gave the LO chain a current allowance of about 11 mA and added the divide-by-four path, the control block and the gain steps. These cases were found by reading the plan against the first design's measured figures. The runs named in the last column were made with ``signoff sim`` on signoff/tinsel_iq.toml or signoff/crossings.toml at the corners given, on the merged core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R15
     - In ÷2 mode a powered clock multiplexer at the current of the first clock driver takes the IP to 36.4 mW, and its loads would add about 0.19° of sigma.
     - blocks power and lo_phase
     - The multiplexer is the level converter's last stage, a second input pair on the same loads and the same tail current, whose tail is off in ÷2 mode. The idle pair is already drawn into the chain, so the budget and the power row carry its load.
     - lo_phase and power rows, which judge ÷2 mode; the per-stage budget in the LO phase note
     - The idle pair adds 0.045° to the level converter's 0.137° of sigma. In ÷2 mode the chain with the prescaler, its own converter stage and the multiplexer's transmission gates draws 8.86 mA at tt and 2.4 GHz LO with a nominal phase of −0.042° (``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --at flo=2.4e9 --samples 0``), and the whole IP 31.40 mW with 34.0 dB of gain (``signoff sim signoff/tinsel_iq.toml demod --corner tt --at flo=2.4e9 --samples 0``). The lo_phase row in ÷2 mode is still not met (signoff/pending); its 30 samples with the ÷4 path are in the CI run named in the README.
   * - R16
     - A reset that holds lo_hold keeps the LO stopped for 100 to 200 ns at a 10 MHz control clock, past the 150 ns demod run, whose power then reads low and passes.
     - blocks the typical, gain and power rows once the logic is in the run
     - Reset forces ÷2 mode and the top gain step and leaves lo_hold low, so that the LO runs from the start of every run.
     - demod rows with the control block in the top level; the mode-change bench
     - The control block's reset forces ÷2 mode with lo_hold low (rtl/control.sv), which its Icarus bench checks on the RTL and the gate-level netlist (logic row). Every binding bench ties the control nets at those reset values. The mode-change bench starts under reset with div4 high: the LO runs from the start, the first hold comes 112 ns in, and a reset at 490 ns in ÷4 mode moves the chain to ÷2 in one step, after which the outputs convert again (gate_vgs_mode row, crossings, ``signoff sim signoff/crossings.toml mode_change``).
   * - R17
     - A differential first driver stage copies the stopped divider, so one driver of each pair rests low and the gates overstress at the restart. An AC-coupled stage rests where its offset puts it.
     - blocks the gate stress rows
     - Every driver keeps an AC-coupled first stage whose bias makes it rest high whatever the divider's state. lo_restart stops 2fLO twice with its input held high 39 clock periods apart, and once held low, meant to stop the divider once in each of its two states. The divider's clock is AC-coupled, so after a stop both clock gates return to one bias and the latches would run on as a ring; a detector on the level converter's input gates closes 1.6 kΩ loads on the divider's outputs while 2fLO is stopped, so the divider comes to rest (lo_rest row) and its outputs fall, which pushes the drivers further toward rest-high. Since the divider quiets within a few ns of each stop, the runs show each driver's rest after a stop in either state rather than a divider held in it.
     - gate_vgs and lo_rest rows (lo_restart) at ss and ff, −40 °C, 1.32 V; ``python3 -m tinsel_iq.lo_budget RUN --bench lo_restart --move ...`` with every first-stage instance of all four drivers moved by 3 sigma of threshold, both signs; gate_vgs_mode (mode_change) at the same corners
     - 1.300 V at ss and 1.202 V at ff, −40 °C, 1.32 V against 1.65 V (gate_vgs row in the clean-clone CI run named in the README). Before the latch hold pair was widened, ``signoff sim signoff/crossings.toml lo_restart --corner ss_cold_hv`` read 1.298 V, and with the first stages moved the same case read 1.444 V (every first-stage NMOS at −3 sigma and PMOS at +3 sigma of the kit's delvto) and 1.256 V (the other signs). Moving every instance by 3 sigma at once bounds 3 sigma of the stage's offset, since the instances draw apart. The moved runs were not repeated on the wider hold pair. Over the last 5 ns of each stop the divider's I outputs swing 16 µV at ff and at ss, −40 °C, 1.32 V (lo_rest row, at most 10 mV), where they swung 0.438 V and 0.294 V before the quench, and the gates 0.060 V and 0.066 V (rest_div_v and rest_gate_v of ``signoff sim signoff/crossings.toml lo_restart --corner ff_cold`` and ``--corner ss_cold_hv``); with the quench gate_vgs reads 1.199 V and 1.278 V there. Across a mode change the control block's lo_hold also closes the divider's quench loads, since 2fLO still runs at the converter's input. The mode-change bench stops the divider three times and prints the state it holds 1 ns into each stop (stop_a_v to stop_c_v, stop_states). Which state a stop catches is not set by the bench: the run stopped it in both states at ss and in one at ff, −40 °C, 1.32 V, so the second state at ff rests on lo_restart. The gate_vgs_mode row reads 1.236 V at ss and 1.132 V at ff, −40 °C, 1.32 V (``signoff sim signoff/crossings.toml mode_change`` at ss_cold_hv and ff_cold).
   * - R18
     - The modes' own rows as whole-circuit runs at every corner would add about 80 CPU-minutes to CI.
     - breaks CI's time budget
     - The modes' rows use short benches where the physics allows, and each new bench states its CPU cost before it lands.
     - CI CPU time in the README
     - The ÷4 rows cost, per run at tt on a shared machine: demod_div4 3.7 min, lo_phase_div4 1.1 min at 1.2 GHz and 1.4 min at 0.35 GHz, the mode-change bench about 7 min a corner after it was shortened to 475 ns, the logic bench 3 s and the OpenROAD flow 64 s. With d_cosim inside the whole-circuit transient the mode change took 23 CPU-minutes a corner, so the control block's outputs are replayed from its own d_cosim run (design failure Whole-circuit run with d_cosim inside). ÷4 gain at 0.45 GHz runs at tt and ss_hot in CI and at ss_cold and ff_hot by ``make div4-low``. CI's CPU time is in the README.
   * - R19
     - A change of gain[1:0] from 01 to 10 near a clock edge, with each bit synchronised alone, applies 00 or 11 for a cycle.
     - degrades margin, seen by no row
     - gain[1:0] is synchronised as one bus and applied only after it reads the same on two successive edges.
     - the control block's Icarus bench
     - Not yet built.
   * - R20
     - At ss, 85 °C, 1.08 V, bcs passives, the prescaler half switches the multiplexer and the divider rests in ÷4 mode.
     - blocks ÷4 mode
     - Stage 1c after the prescaler, bias reservoirs
     - gain_div4, lo_div4_mode (crossings)
     - Met: 31.25 dB, 1.190 V
