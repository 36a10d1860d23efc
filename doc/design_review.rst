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
     - Not met. The level converter's duty error is 0.27 % of the 2fLO period at 3 sigma, within its share, but the divider and the drivers exceed theirs, and lo_phase reads −4.79° (mean − 3 sigma of 30 samples at tt) after three recorded attempts. The row stays pending.
   * - R3
     - The op-amp noise factor was written as 0.3, between the specification's sum (0.125) and the paper's equation (10) read with π outside (0.40). With 8 nV/√Hz at 100 kHz the flicker corner would be near 150 kHz.
     - blocks flicker
     - The model implements the specification's sum and states its derivation. The op-amp is sized against 0.40.
     - noise and flicker rows; a model test of the factor on a case computed by hand
     - The model is not built yet (pending). The op-amp gives 3.2 nV/√Hz white and 3.9 nV/√Hz of 1/f noise at 100 kHz by .noise.
   * - R4
     - The gain budget left out the Rf·Cf roll-off, the rf_input ratio and the Gm output resistance, which bring typical gain to 30 dB and the ss, bcs, 85 °C crossing to 27.8 dB.
     - blocks gain at the crossing
     - Every loss is budgeted at 10 MHz, Rf ≈ 2.2 kΩ with Cf ≈ 2.4 pF, Gm output resistance at least 1 kΩ, 29 dB at the crossing. The model includes the rf_input ratio and the Gm output conductance.
     - gain row; the ss, bcs, 85 °C crossing run; model_gain row
     - 34.0 dB at tt and 32.2 dB at ss_hot, the lowest of the locked corners. The Gm output resistance is 720 Ω, below its 1 kΩ budget, and gm falls 1.75 dB at ss_hot against the 1.2 dB budget. The crossing and model_gain are not run yet.
   * - R5
     - With all four switches held on, the TIA loop's feedback factor stays below 0.05 and the margin reads about 90° whatever the op-amp does.
     - leaves stability unshown
     - tia_loop runs with the LO stopped at the replica bias and with one LO phase held on, and the lower margin counts.
     - pm_dm and pm_cm rows (tia_loop)
     - At least 63.3° (DM, ff_hot) and 64.9° (CM, tt) over the four corners. In this design the LO-stopped state is not the one of highest feedback factor, because the weakly conducting switches join the two TIA inputs through about 180 Ω a side. The held state sets the DM margin and the stopped state the CM margin. Both states are run, so the rows hold either way.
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
     - The schematic core measures 284 fF at tt by .ac with the quad attached. The drawn core and the model are not built yet, and the rule stands in their pending rows.
