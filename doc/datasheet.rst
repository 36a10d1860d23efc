tinsel-iq datasheet
===================

tinsel-iq is an inductorless I/Q passive-mixer demodulator for multiband direct-conversion receivers, for LO frequencies from 0.7 to 2.5 GHz, in IHP SG13G2 on sg13_lv devices at 1.2 V. The RF input drives two complementary transconductors (Gm), one for I and one for Q, through MIM coupling capacitors with rppd gate bias. Each Gm drives its own double-balanced NMOS switching quad DC-coupled, over the shortest wire that the layout allows, because the capacitance Cpar at that node multiplies the op-amp noise at the LO frequency. Two-stage Miller op-amps with Rf‖Cf feedback (2.2 kΩ ‖ 2.4 pF) turn the switched currents into the baseband outputs. A CML divide-by-two makes the quadrature LO from a 2fLO clock, and scaled inverters drive the switch gates, AC-coupled onto a replica bias. Two matched common-mode loops, one in the Gm and one in the TIA, hold the DC current in the switches near zero.

.. code-block:: text

    rfp,rfn ─ rf_input ─┬─ Gm(I) ─ quad(I) ─ TIA(I) ─ outip,outin
    (MIM, rppd bias)    └─ Gm(Q) ─ quad(Q) ─ TIA(Q) ─ outqp,outqn
                            │ core: two Gm and two quads, drawn as one cell
    lo2p,lo2n ─ level_converter ─ divider (CML ÷2) ─ 4 × lo_driver ─ switch gates
                   └─ prescaler (÷2) ─┘ ÷4 mode, through the converter's multiplexer
    clk,rst_n,div4 ─ control (sg13g2 cells) ─ lo_hold, pre_on, multiplexer select
    ibias ─ bias (mirrors, vcm) ─ every block;  replica ─ switch gate bias

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V, 1.08 to 1.32 V
   * - rfp, rfn
     - input
     - RF, AC-coupled inside, DC level set inside; gain and noise are referred to these pins
   * - lo2p, lo2n
     - input
     - 2fLO, 1.4 to 5.0 GHz, rail-to-rail differential square wave; 4fLO in ÷4 mode
   * - clk, rst_n, div4
     - input
     - control clock (10 to 50 MHz), reset and division mode, CMOS at vdd (Modes and control)
   * - ibias
     - input
     - 50 µA reference current into the IP, from the host
   * - outip, outin, outqp, outqn
     - output
     - baseband I and Q, common mode at vcm (0.3·vdd)

With RF above LO, outi is 90° ahead of outq, so that I + jQ holds the wanted channel at +IF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - −40 to 85 °C
   * - LO frequency
     - 0.7 to 2.5 GHz (2fLO 1.4 to 5.0 GHz)
   * - 2fLO source
     - differential, 50 Ω a side, 25 ps edges
   * - RF source in every figure below
     - 200 Ω differential
   * - output load, each output
     - 2 pF ‖ 10 kΩ to vss
   * - ibias
     - 50 µA

The locked corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C, wcs passives), ss_hot (1.08 V, 85 °C, wcs passives) and ff_hot (1.32 V, 85 °C, bcs passives). The crossings of the ranges are ss_hot_bcs (ss, 1.08 V, 85 °C, bcs passives), ff_cold (ff, 1.32 V, −40 °C), ss_cold_hv (ss, 1.32 V, −40 °C) and ff_hot_lv (ff, 1.08 V, 85 °C, bcs passives). Mismatch rows take 30 fixed-seed samples at tt.

Netlists
--------

Every transistor figure simulates the drawn core, extracted by Magic with the fingers of each device merged back into one instance and their fringe kept (``make core-netlist``), called the merged core below. The other blocks are schematics with the kit's estimated wire loads between them. The Cpar row of the core configuration is held on Magic's own finger-by-finger extraction. Noise figures are estimates of the Python model (``tinsel_iq/model.py``) from .noise block runs on the same netlists, because ngspice has no periodic noise analysis and its devices are silent in transient.

Specification rows
------------------

The table holds every row of the three sign-off configurations at every corner at which it is held.

.. include:: datasheet_rows.rst

Conversion gain
---------------

The conversion gain is referred to the RF pins. It is the lower of I and Q at 10 MHz IF, from a 150 ns transient of the whole circuit measured over its last 100 ns (demod bench). The model gives (2/π)·gm·Zf with the rf_input ratio, Zf = Rf‖Cf and the TIA's closed-loop share T/(1 + T), where the loop gain T = A·Zs/(Zs + Zf) takes the op-amp's gain A, its input admittance and the source impedance Zs = Ron + rout‖(2π·fLO·Cpar)⁻¹ from block runs at the same corner. It lies 0.20 to 0.73 dB above the transistors at 2.4 GHz LO (model_gain row, release run).

.. image:: curves/gain_lo.png
   :alt: conversion gain against LO frequency at tt

.. image:: curves/gain_if.png
   :alt: conversion gain against IF at 2.4 GHz LO and tt

The input of the IP is not matched. Its impedance at the pins, with the LO running, is what a source sees, and the ratio of the pin voltage to the EMF of the 200 Ω bench source follows from it. The figures below come from ``make rf-pins`` (``signoff sim signoff/tinsel_iq.toml rf_pins --corner tt --at flo=0.9e9,2.4e9``, merged core). The impedance with 2fLO stopped is given beside it, since a host may measure the input with the LO off.

.. list-table::
   :header-rows: 1

   * - tt
     - 0.9 GHz LO
     - 2.4 GHz LO
   * - input impedance, differential, LO running
     - 11.0 − j101.2 Ω (944 Ω ‖ 1.71 pF)
     - 4.2 − j38.6 Ω (363 Ω ‖ 1.69 pF)
   * - input impedance, 2fLO stopped
     - 14.1 − j82.8 Ω (501 Ω ‖ 2.05 pF)
     - 8.6 − j33.3 Ω (138 Ω ‖ 1.86 pF)
   * - pin voltage over the source EMF, 200 Ω source, LO running
     - −7.23 dB
     - −14.57 dB
   * - gain from the pins
     - 34.45 dB
     - 33.94 dB
   * - gain from the source EMF
     - 27.22 dB
     - 19.37 dB

A host that drives the pins from a low-impedance stage, such as an LNA's output, gets the gain from the pins.

Input noise
-----------

The input noise is an estimate of the Python model, labelled so wherever it is printed. It is referred to the RF pins, differential, in the double-sideband convention of the first reference (A 1.5-V 0.7–2.5-GHz CMOS Quadrature Demodulator for Multiband Direct-Conversion Receivers, Section IV-B): the output noise at IF, which holds the noise of both sidebands around every LO harmonic, over √2 times the conversion gain of a single tone. The source's own noise is left out, and its 200 Ω is a noiseless conductance in the block run. The sum has three terms.

* Gm, with rf_input and its bias network: a .noise run of rf_input, the core and the Gm CMFB with one LO phase held on, its gates on behavioural sources as in the core bench, gives the noise current into the TIA inputs. The model folds it from both sidebands of each odd LO harmonic with the weight 1/k² of square-wave switching, up to the sum π²/8, and refers it to the pins through the same run's transfer at fLO. The held switches' thermal noise is part of this term.
* Op-amp: the op-amp's input noise spectrum by .noise at unity feedback, times a factor, over √2 and the rf_input ratio.
* Rf: the noise current of both feedback resistors by .noise, over (2/π)·gm and the rf_input ratio.

The op-amp factor is given twice. The first-order factor of the specification is 2π·fLO·Cpar/gm + 1/(gm·Rf). The fuller factor (π/2)·(2π·fLO·Cpar/gm + 1/(gm·Rf) + 1/(gm·rout)) adds the 2/π of the conversion gain, against which the op-amp's noise gain is referred, and the Gm output resistance. Both take gm, rout and Cpar from the core bench on the merged core (Cpar is the total capacitance of one Gm output node by .ac) and Rf from the feedback block at the same corner. The noise and flicker rows take the higher of the two estimates, which is the fuller one at every corner. The factor that the circuit has is measured in the model_gain bench: a 1 mV tone at 5 MHz in series with the I op-amp's positive input, with the LO running, gives the output tone, which is divided by the conversion gain at 5 MHz (the 10 MHz gain of the same run scaled by Rf‖Cf) and multiplied by the rf_input ratio.

.. include:: datasheet_noise.rst

At 0.9 GHz LO and tt (``make noise LO=0.9e9``, merged core) the first-order factor is 0.049, the fuller factor 0.127 and the transistor run's 0.143, because the rout term leads there. The estimate is 1.076 nV/√Hz with the fuller factor and 1.088 nV/√Hz with the transistor run's, and the flicker corner is 11.8 kHz. At 2.4 GHz the transistor run's factor lies up to 3 % above the fuller form, which raises the estimate by under 1 %. The rows take the higher of the two forms, as the model states them.

.. image:: curves/input_noise.png
   :alt: input noise estimate against IF at 2.4 GHz LO and tt, with the flicker corner

The flicker corner is the IF at which the 1/f part of the estimate equals its white part. The white part is the estimate at 5 MHz less the 1/f tail that reaches 5 MHz, so that a density of the form w + a/f gives its corner a/w. No 1/f noise of the switches is counted, since they carry no DC current to first order (switch_dc row), and none of the Gm, whose low-frequency noise the switches move to the LO.

TIA loops
---------

The TIA's differential and common-mode loops are broken at the op-amp outputs by double injection (tia_loop bench), in two states, and the rows take the lower margin of the two. With 2fLO stopped, the gates sit at the replica bias through their drivers. With one LO phase held on, behavioural sources stand in for the I LO drivers at vgate ± vdd/2, because a loop-gain run needs a static operating point. No such source is in or between the IP's blocks in use, so the held state is a bound on the running loop, not the loop itself. The running loop is checked by the tia_step bench (``make loop-step``): the whole circuit as transistors with 2fLO running at 2.4 GHz LO, and a 5 µA step a side into the I TIA inputs.

.. list-table::
   :header-rows: 1

   * - tt, 2.4 GHz LO
     - Differential
     - Common mode
   * - tia_loop, 2fLO stopped
     - 115.0° at 73.0 MHz
     - 64.9° at 27.9 MHz
   * - tia_loop, one phase held (behavioural LO sources)
     - 66.8° at 136.8 MHz
     - 65.1° at 28.0 MHz
   * - model loop gain A·Zs/(Zs + Zf), LO running
     - 92.1° at 89.0 MHz
     -
   * - tia_step, LO running
     - 21.5 mV step (2.151 kΩ), no overshoot (0.0006 %), 2 % settling in 30.5 ns
     - output CM peak 0.68 mV

A second-order loop without overshoot has at least 76.3° of margin, which agrees with the model's 92° and lies between the two bounding states. The step is a weak check of the margin, because the Rf·Cf pole at 30 MHz lies below the loop's crossover and smooths the output. The TIA figures above come from ``signoff sim signoff/tinsel_iq.toml tia_loop --corner tt`` and ``tia_step --corner tt --at flo=2.4e9``, the model's from ``model_noise --corner tt --at flo=2.4e9``, all on the merged core.

The step also moves the TIA input common mode, by 3.96 mV, which then decays with a time constant of 29.6 ns (cm_in_decay_ns of tia_step, measured from the peak to 1/e of it) and comes back within 10 % of its peak after 65 ns. That time is set by the Gm CM loop, not by the TIA. The TIA's own CMFB holds the output common mode (0.67 mV peak) with a crossover near 28 MHz, but the input common mode is the level at which the Gm's NMOS and PMOS currents balance, and only the Gm CMFB moves it, through the Gm's PMOS tail. gm_loop gives that loop a crossover of 4.6 MHz with 2fLO stopped and 4.7 MHz with one phase held, at 70° of margin, and a loop with that much margin settles as one pole near its crossover, 1/(2π·4.7 MHz) = 34 ns. The tia_step figures here are from ``signoff sim signoff/tinsel_iq.toml tia_step --corner tt --at flo=2.4e9 --samples 0`` with the cascode of 130 µm, and the gm_loop figures from ``gm_loop --corner tt``, both on the merged core.

.. image:: curves/tia_loop.png
   :alt: TIA loop gain and phase in both states at tt

LO chain and switch gates
-------------------------

The LO chain is a level converter, a CML divide-by-two and four drivers. The level converter's first stage takes the rail-to-rail 2fLO into a 1 kΩ CML pair, and its last stage is a two-input multiplexer on 250 Ω loads at 2.3 mA, whose second input pair is idle in ÷2 mode and carries the divide-by-four path later. Each latch of the divider is tail-less, with clock devices of 16/0.3 µm that are also its tails, AC-coupled and biased above threshold. Each driver has an AC-coupled first stage whose NMOS and PMOS gates are biased apart, so that it switches at ss_cold, where the two thresholds add up to more than vdd, and rests high while 2fLO is stopped, then two inverters and the MIM coupling to the switch gates. The drivers' devices are drawn as separate two- and four-finger instances, so that each carries its own gate-length error. A clock-present detector on the level converter's input gates (two PMOS against a replica at their bias point) raises idle a few nanoseconds after 2fLO stops, and idle closes a 1.6 kΩ load on each divider output, so that the divider comes to rest.

.. list-table::
   :header-rows: 1

   * - Stage
     - Current at tt, 2.4 GHz LO
     - Sigma of the LO phase (°)
   * - level converter
     - 2.94 mA
     - 0.137
   * - divider
     - 1.73 mA
     - 0.61
   * - four drivers with their bias
     - 4.18 mA
     - 0.60
   * - chain
     - 8.85 mA
     - 0.86 (the 30 samples: 0.998)

The stage sigmas are the per-stage budget of the design note LO quadrature phase over mismatch, from one-device perturbation runs at tt (``make lo-budget``) on the latch with its earlier 6/0.13 µm hold pair, and the 30 samples are those of the clean-clone CI run named in the README.

The LO quadrature phase error at 3 sigma of mismatch does not meet its row. Over 30 samples at tt and 2.4 GHz LO it reads a mean of +0.03° and a sigma of 0.998°, so −2.96° at mean − 3 sigma and +3.02° at mean + 3 sigma against ±2° (lo_phase row of the clean-clone CI run named in the README, ``signoff sim signoff/tinsel_iq.toml lo_phase --corner tt --samples 30``). Devices added to the chain redraw these samples without changing its per-stage budget (design note LO quadrature phase over mismatch, Sample redraws from added devices). The divider's clock devices and the drivers' first stage carry most of it, and the design note gives the attempts and what closing the row would take.

.. image:: curves/lo_phase_mismatch.png
   :alt: LO phase error of each of the 30 mismatch samples at tt and 2.4 GHz LO

The switch gates are AC-coupled onto the replica bias and swing above vdd. Every LO driver rests high while 2fLO is stopped, so that the first edge after a start pulls its gate down. The largest gate-source voltage of any switch, in a run that stops 2fLO three times and starts it again (lo_restart bench, gate_vgs row of the crossings), is given in the crossings table above. It stays within the kit's 1.65 V at ss and ff, −40 °C and 1.32 V.

The divider comes to rest while 2fLO is stopped. Its clock is AC-coupled, so within a few nanoseconds of a stop both clock gates sit at one bias and the two latches would run on as a ring. The detector's loads stop it: over the last 5 ns of each stop in lo_restart its I outputs swing 16 µV at ss and ff, −40 °C, 1.32 V (lo_rest row of the crossings, at most 10 mV), and the switch gates 0.066 V and 0.060 V (rest_div_v and rest_gate_v, ``signoff sim signoff/crossings.toml lo_restart``).

Modes and control
-----------------

A control block sets the LO chain's division mode. In ÷2 mode (div4 low, the state after reset, which every other figure of this datasheet judges) lo2p/lo2n carry 2fLO, as above. In ÷4 mode they carry 4fLO, 1.4 to 5.0 GHz, for LO from 0.35 to 1.25 GHz. A CML prescaler of two of the divider's latches then divides the 4fLO by two on one clock edge, so the divider's clock has half duty whatever the duty of the 4fLO input. The prescaler takes its clock from a stage of its own on the level converter's input gates (stage 1b, 500 Ω loads at 1.5 mA), which replaces stage 1 in ÷4 mode. At 5 GHz the prescaler's latches swing only about 0.3 V a side at ss, 85 °C with bcs passives, so their output passes a second stage of its own (stage 1c, 1 kΩ loads at 600 µA) into the second input of the converter's last stage, which is the multiplexer. Each input of the multiplexer has its own tail, which a transmission gate connects to the reference or holds off, so neither mode has an added device in its signal path. In ÷2 mode the prescaler's clock devices and both of its stages are off. The tail-less latches need their clock's full swing and common mode to leave the rest that lo_hold puts them in, so the level converter's reference and the divider's clock bias each hold a 3 pF reservoir against the charge that a multiplexer tail and the step of the multiplexer's outputs draw when lo_hold falls.

The control block is synchronous logic of 13 flip-flops in the kit's sg13g2 standard cells at vdd (rtl/control.sv), clocked by the host. Its outputs drive the LO chain straight from flip-flops.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - control clock from the host, 10 to 50 MHz, CMOS at vdd
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flip-flops
   * - div4
     - input
     - 0: ÷2 mode, LO 0.7 to 2.5 GHz; 1: ÷4 mode, LO 0.35 to 1.25 GHz; synchronised by two flip-flops
   * - lo_hold
     - internal
     - high while the clock into the divider is stopped; also closes the divider's quench loads
   * - pre_on
     - internal
     - prescaler and its converter stage on (÷4 mode)
   * - mux_div2, mux_div4
     - internal
     - tail of the multiplexer's ÷2 or ÷4 input on, never both in a sequence

A change of div4 runs one sequence. Counted in rising edges of clk:

.. list-table::
   :header-rows: 1

   * - Step
     - Edge
     - At 50 MHz
   * - div4 changes
     - 
     - 
   * - lo_hold rises, both multiplexer tails off
     - the third edge after the change (two to three periods later)
     - 40 to 60 ns
   * - pre_on takes the new mode
     - two edges later
     - 40 ns later
   * - the new mode's multiplexer tail on, lo_hold falls
     - two edges later
     - 40 ns later
   * - switch gates at 90 % of their swing
     - 
     - 3.2 to 4.3 ns after the release into ÷4 mode, 8.4 to 9.7 ns into ÷2 mode (mode_change at ss and ff, −40 °C, 1.32 V, on the chain before stage 1c and the bias reservoirs); 10.6 ns into ÷4 mode at ss, 85 °C, 1.08 V with bcs passives (below)

A div4 change during a sequence is taken up after it ends. A low rst_n sets ÷2 mode at once with lo_hold low, so the LO runs from the start of every run, and a reset that arrives in ÷4 mode is a frequency step without a rest. The release of rst_n passes two flip-flops, and the block acts from the third edge after it. Under a reset in ÷4 mode mux_div2 rises 20 to 44 ps before mux_div4 falls (static timing of the routed block), which briefly adds the two inputs of the multiplexer.

The whole circuit with the control block acting is the mode_change bench (``signoff sim signoff/crossings.toml mode_change``): 2fLO runs at 4.8 GHz throughout, so the LO is 2.4 GHz in ÷2 mode and 1.2 GHz in ÷4 mode, and an RF tone sits 50 MHz above each. Reset is released with div4 high, so a ÷2 to ÷4 change follows at once, div4 then falls and rises again, and a reset comes in ÷4 mode, in 475 ns with a 50 MHz control clock. The control block's outputs come from d_cosim of its synthesized netlist under Icarus on the same stimulus and are replayed into the whole-circuit transient, since the block has no input from the analog part. The largest gate-source voltage of any switch over the run is 1.235 V at ss, −40 °C, 1.32 V and 1.128 V at ff, −40 °C, 1.32 V (gate_vgs_mode row, at most 1.65 V). The divider's I output 1 ns into each of the three stops reads +35, −8 and +36 mV at ss and +159, +179 and +162 mV at ff, so the run stops it in both of its states at ss and in one at ff; the quench then takes both outputs down within about 4 ns. lo_restart stops it in each state at both corners. The I output's 50 MHz tone reads 9.1 mV before the first change, 22.4 mV in ÷4 mode after it, 10.3 mV 11 ns after the return to ÷2 and 10.0 mV after the reset at ss (9.0, 23.2, 11.6 and 7.6 mV at ff; figures of the clean-clone CI run named in the README); the gain from the source EMF is lower at 2.4 GHz because of the Gm input capacitance (Conversion gain). An earlier 550 ns version of the deck read 1.2536 V at ss, −40 °C, 1.32 V replayed and 1.2538 V with d_cosim inside the whole-circuit transient (``make mode-cosim`` runs the latter).

At ss, 85 °C, 1.08 V with bcs passives the crossings hold ÷4 mode in two more rows (signoff/crossings.toml). demod_div4, started in ÷4 mode at 1.2 GHz LO, gives 31.25 dB (gain_div4, at least 28 dB). The mode_change_div4 bench releases reset with div4 low, so the chain starts in ÷2 mode, and raises div4 at 43 ns, so that the control block holds lo_hold over 111 to 191 ns, with 4fLO at 4.8 GHz throughout. The differential gate voltage then has 1.190 V of fundamental at 1.2 GHz LO over 10 to 35 ns after the release (lo_div4_mode, at least 1.1 V), against 0.895 V at 2.4 GHz LO before the change. This is the slowest restart of the chain: in the LO chain alone at that corner and 1.2 GHz LO (a copy of the lo_phase_div4 deck released from lo_hold at 15 ns) the gates reach full swing 10.6 ns after the release.

.. image:: curves/mode_change.png
   :alt: lo_hold, pre_on, the I switch gates and the I output across the mode changes and the reset

Rows of the ÷4 mode (signoff/tinsel_iq.toml), from the clean-clone CI run named in the README, except the phase without mismatch, which is from ``signoff sim signoff/tinsel_iq.toml lo_phase_div4 --corner tt --at flo=1.2e9 --samples 0``:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - Other corners
     - Limit
   * - gain_div4, 1.2 GHz LO (demod_div4)
     - 34.36 dB
     - 35.15 dB (ss_cold), 32.54 dB (ss_hot), 33.30 dB (ff_hot)
     - at least 28 dB at every corner
   * - gain_div4_low, 0.45 GHz LO
     - 34.49 dB
     - 32.75 dB (ss_hot)
     - at least 28 dB at tt and ss_hot; ss_cold and ff_hot by ``make div4-low``
   * - lo_fundamental_div4, 0.35 GHz LO (lo_phase_div4)
     - 1.387 V
     - 1.254 V (ss_cold), 1.253 V (ss_hot), 1.513 V (ff_hot)
     - at least 1.1 V
   * - lo_phase_div4, 1.2 GHz LO, 4fLO of 45 % duty, 3 sigma of 30 samples
     - −0.247° without mismatch
     - −1.58° and +1.16° (mean −0.21°, σ 0.456°)
     - within ±2°

The ÷4 path removes most of the phase error that an input duty error gives. At tt without mismatch the ÷4 mode at 1.2 GHz LO reads −0.289°, −0.247° and −0.203° with a 4fLO of 50, 45 and 40 % duty. The ÷2 mode at 2.4 GHz LO reads −0.052°, +0.022° and +0.348° with a 2fLO of 50, 49 and 45 % duty (``signoff sim signoff/tinsel_iq.toml lo_phase_div4 --corner tt --at flo=1.2e9 --samples 0`` and ``lo_phase --at flo=2.4e9``, and copies of their decks with the duty changed; ``make lo-duty`` gives 49 %). The level converter's AC couplings and its limiting stages already take most of a duty error out of the ÷2 path, which shows at the divider's clock gates as 49.74 % for a 49 % input. In ÷4 mode the LO chain draws 11.05 mA at tt and 1.2 GHz LO (idd_ma of the same lo_phase_div4 run), of which stages 1b and 1c are set to 2.1 mA.

The routed control block, by the kit's stock OpenROAD flow (``flow/run_flow.sh``, flow_bench) at 50 MHz with a 5 % derate, covers 1,105 µm² of cells on a 100 µm by 100 µm die, with no routing violations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup and recovery slack
     - Hold and removal slack
   * - slow, 1.08 V, 125 °C
     - 13.006 ns
     - 0.353 ns
   * - fast, 1.32 V, −40 °C
     - 13.520 ns
     - 0.093 ns

Supply current
--------------

Supply current of each block at tt and 2.4 GHz LO, averaged over the last 100 ns of a whole-circuit transient with each block's vdd on a source of its own (``make supply``, merged core). Each figure is the current at that block's vdd pins, so a mirrored bias current counts in the block whose device sits on vdd.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - core (two Gm and two quads)
     - 8.526 mA
   * - op-amps, I and Q
     - 3.623 mA each
   * - level converter
     - 2.936 mA
   * - divider
     - 1.730 mA
   * - LO drivers, four
     - 1.044 mA each
   * - bias
     - 0.688 mA
   * - replica
     - 0.202 mA
   * - Gm CMFB, I and Q
     - 0.190 mA each
   * - rf_input
     - 0.183 mA
   * - host reference at ibias
     - 0.050 mA
   * - total
     - 26.118 mA, 31.34 mW

Area
----

The drawn core (both Gm and both quads) covers 16,444 µm² (``make core-gds``, layout/core.py). The rest is not drawn. ``python3 -m tinsel_iq.area`` estimates each block from its devices, with MOS and rppd areas scaled by the ratio of the drawn core's area to the same estimate of the core's own devices (2.51) and MIM capacitors counted at their own area with spacing.

.. list-table::
   :header-rows: 1

   * - Block
     - Estimate
   * - rf_input (about 170 pF of coupling capacitors)
     - 122,000 µm²
   * - op-amps, two
     - 44,600 µm²
   * - core, drawn
     - 16,444 µm²
   * - LO drivers, four
     - 7,500 µm²
   * - feedback, two
     - 7,600 µm²
   * - bias
     - 6,800 µm²
   * - Gm CMFB, two
     - 5,300 µm²
   * - replica
     - 5,000 µm²
   * - level converter, prescaler and divider, with the two 3 pF bias reservoirs
     - 9,300 µm²
   * - total
     - about 0.22 mm²

.. image:: core_layout.png
   :alt: the drawn core

Open items
----------

The LO quadrature phase error row is not met (−2.96° and +3.02° at mean ∓ 3 sigma over 30 samples at tt, against ±2°, in the clean-clone CI run named in the README) after three recorded attempts of the redesigned chain, and stands in ``signoff/pending`` with its figure. Devices added to the chain redraw the mismatch samples without changing the circuit's spread (design note LO quadrature phase over mismatch, Sample redraws from added devices). The level converter's share of the LO phase budget is met in degrees (0.137° against 0.16°). The gain steps are not yet built. In ÷2 mode at ss, 85 °C, 1.08 V with bcs passives and 2.5 GHz LO the gate fundamental is 0.603 V (the lo_phase deck run by ``signoff sim`` with that corner added to its configuration), against the 1.1 V that the lo_fundamental row holds at the locked corners; the divider divides and the crossings' gain row holds there at 2.4 GHz LO, but no row holds the gate fundamental at the crossings, and it stands in ``signoff/pending``.
