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

The lo_phase bench now loads the chain through the core cell (both Gm and both quads, biased as in the core bench) and also prints gate_fund_v, the lower fundamental amplitude at flo of the I and Q differential gate voltages. The first cut reads −0.27° on it at tt without mismatch (``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 0``), with 1.35 V of gate fundamental and 8.0 mA.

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

A nominal run of attempt 1 at tt (the lo_phase deck without mismatch, with crossing and slope measures added) gave stage delays of 80 ps (first stage), 93 ps (second) and 61 ps (third) for a rising gate edge, against a differential divider slope of 10.3 mV/ps and a clock slope of 8.5 mV/ps at the latch clock gates. With delays of that size the delay × sigma of current terms dominate the budget even at the longer gate lengths, so the chain needs stages near 25 ps, which means more driver current than the allowance gives at these device areas. The first cut stays in place.
