Headroom at ss_cold
===================

The headroom of every stacked path was written down at the slow corner, 1.08 V and −40 °C, before the blocks were sized, and checked again with the sized devices. The core common mode vcm is 0.3·vdd from an rppd divider, 0.324 V at this corner. The switch gate must sit at vcm plus the switch threshold, and a replica under a PMOS current source reaches only about vdd − 0.12 V. At vdd/2 the gate would have needed 1.17 V, so vcm was moved down, and the op-amp, the Gm CMFB and the replica buffer take their inputs on long-channel PMOS pairs, whose threshold is lower than that of a short one.

Thresholds
----------

The thresholds below are the kit model's own (PSP ``vth``) at the bias shown, read by ``.op`` in ngspice with the mos_ss section at −40 °C and 1.08 V. The process specification quotes constant-current thresholds at low drain voltage, which read about 0.05 V higher.

.. list-table::
   :header-rows: 1

   * - Device
     - L (µm)
     - Vsb (V)
     - Vth (V)
     - Vdsat (V)
     - Vds or Vsd as run (V)
   * - switch
     - 0.13
     - 0.321
     - 0.537
     - 0.123
     - about 0
   * - replica switch
     - 0.13
     - 0.327
     - 0.533
     - 0.122
     - 0.615
   * - Gm NMOS pair
     - 0.4
     - 0.045
     - 0.378
     - 0.151
     - 0.276
   * - Gm NMOS tail
     - 0.5
     - 0
     - 0.342
     - 0.163
     - 0.045
   * - Gm PMOS pair
     - 0.2
     - 0.105
     - 0.494
     - 0.154
     - 0.222
   * - Gm PMOS tail
     - 0.5
     - 0
     - 0.443
     - 0.250
     - 0.105
   * - Gm PMOS cascode
     - 0.13
     - 0
     - 0.523
     - 0.186
     - 0.433
   * - Gm CMFB input pair
     - 1.0
     - 0
     - 0.429
     - 0.119
     - 0.279
   * - Gm CMFB tail
     - 1.0
     - 0
     - 0.429
     - 0.192
     - 0.245
   * - replica buffer input pair
     - 1.0
     - 0
     - 0.432
     - 0.125
     - 0.355
   * - replica current source
     - 1.0
     - 0
     - 0.428
     - 0.151
     - 0.139

Both Gm tails run in triode at a few tens of millivolts on purpose. A saturated tail would push both pairs into triode at ss_hot, where gm fell to 33 mS. The tail currents are held instead by the mirror references in rf_input, which are copies of the pair over the tail at the same voltages.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Rule
     - At ss_cold
   * - switch gate
     - vcm + Vth + 0.1 V ≤ vdd − 0.12 V
     - 0.961 V against 0.960 V by the rule; the replica sits at 0.941 V, 0.08 V over threshold
   * - Gm NMOS side
     - tail and pair Vdsat ≤ vcm
     - 0.314 V against 0.324 V
   * - Gm PMOS side
     - tail and pair Vdsat ≤ vdd − vcm
     - 0.590 V against 0.756 V
   * - Gm CMFB input
     - Vsg + tail Vdsat ≤ vdd − vcm
     - 0.706 V against 0.756 V
   * - op-amp input pair
     - Vsg + tail saturation ≤ vdd − vcm
     - the tail node sits at 0.877 V, which leaves the tail 0.20 V of source-drain voltage
   * - first LO driver stage
     - full swing although Vtn + |Vtp| is near 1.18 V at −40 °C
     - the NMOS and PMOS gates are coupled apart, each biased just above its own threshold; the gate swing is 1.02 V at 2.5 GHz LO
   * - switch gate peak
     - VGS ≤ 1.65 V at the fast corner
     - 1.59 V at ff and −40 °C

The switch gate rule is met by the replica's operating point but not by the rule's 0.1 V of margin, which it misses by 1 mV. With the LO stopped each switch still conducts at about 300 Ω, so the Gm common-mode loop stays closed.
