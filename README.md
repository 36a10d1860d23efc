# tinsel-iq

tinsel-iq is an inductorless I/Q passive-mixer demodulator for multiband direct-conversion receivers, for LO frequencies from 0.7 to 2.5 GHz, in IHP SG13G2 on sg13_lv devices at 1.2 V. The RF input drives two complementary transconductors, one for I and one for Q. Each drives its own double-balanced NMOS switching quad DC-coupled, so that the capacitance at the Gm output (Cpar), which multiplies the op-amp noise by about 2π·fLO·Cpar/gm, stays small. Two-stage Miller op-amps with Rf‖Cf feedback turn the switched currents into the baseband outputs. A CML divide-by-two makes the quadrature LO from a 2fLO clock, and scaled inverters drive the switch gates.

```
 rfp,rfn ─ rf_input ─┬─ Gm(I) ─ quad(I) ─ TIA(I) ─ outip,outin
 (MIM, rppd bias)    └─ Gm(Q) ─ quad(Q) ─ TIA(Q) ─ outqp,outqn
                         │ core: two Gm and two quads
 lo2p,lo2n ─ level_converter ─ divider (CML ÷2) ─ 4 × lo_driver ─ switch gates
                └─ prescaler (÷2) ─┘ ÷4 mode, through the converter's multiplexer
 clk,rst_n,div4 ─ control (sg13g2 cells) ─ lo_hold, pre_on, multiplexer select
 ibias ─ bias (mirrors, vcm) ─ every block;  replica ─ switch gate bias
```

Two matched common-mode loops hold the switch DC current near zero. The TIA's own CMFB holds its output common mode at vcm (0.3·vdd). The Gm CMFB senses the common mode of the TIA inputs, through the same kind of resistor network, and moves the Gm's PMOS tail until that is at vcm too. No DC then flows in Rf or in the switches.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| rfp, rfn | input | RF, AC-coupled inside; gain is referred to these pins |
| lo2p, lo2n | input | 2fLO, 1.4 to 5.0 GHz, rail-to-rail differential square wave; 4fLO in ÷4 mode |
| clk | input | control clock from the host, 10 to 50 MHz, CMOS at vdd |
| rst_n | input | asynchronous reset, active low, released through two flip-flops; sets ÷2 mode |
| div4 | input | 0: ÷2 mode, LO 0.7 to 2.5 GHz; 1: ÷4 mode, 4fLO on lo2p/lo2n, LO 0.35 to 1.25 GHz |
| ibias | input | 50 µA reference current into the IP, from the host |
| outip, outin, outqp, outqn | output | baseband I and Q, common mode at vcm |

With RF above LO, outi is 90° ahead of outq, so that I + jQ holds the wanted channel at +IF.

## Modes and control

In ÷2 mode (div4 low, the state after reset) lo2p/lo2n carry 2fLO. In ÷4 mode they carry 4fLO, and a CML prescaler of two of the divider's latches, behind a level-converter stage of its own, feeds the divider through a second converter stage, which restores the prescaler's swing, and the converter's last stage, which is a two-input multiplexer. The prescaler divides on one clock edge, so the divider's clock has half duty whatever the duty of the 4fLO input. A control block in the kit's standard cells (rtl/control.sv, 13 flip-flops) synchronises div4 and rst_n with two flip-flops each and runs a change of mode as one sequence, counted in rising edges of clk:

| Step | Edge | At 50 MHz |
|---|---|---|
| lo_hold rises and both multiplexer tails go off, which stops the divider's clock and closes its quench loads | third edge after div4 changes | 40 to 60 ns after the change |
| the prescaler is switched on or off (pre_on) | two edges later | 40 ns later |
| the new mode's multiplexer tail goes on and lo_hold falls | two edges later | 40 ns later |
| the switch gates reach 90 % of their swing | | within 4.3 ns (into ÷4) and 9.7 ns (into ÷2) of the release, mode_change bench at ss and ff, −40 °C, 1.32 V, on the chain before its second ÷4 stage and bias reservoirs; full swing 10.6 ns after the release into ÷4 at ss, 85 °C, 1.08 V with bcs passives (LO chain alone, datasheet, Modes and control) |

A low rst_n sets ÷2 mode at once with lo_hold low, so the LO runs from the start, and the block acts from the third edge after rst_n rises. Every binding row judges the circuit with the control nets at their reset values. The block's own bench, its OpenROAD flow and a whole-circuit mode-change bench are in signoff/tinsel_iq.toml and signoff/crossings.toml; the datasheet (Modes and control) holds the sequence, the ÷4 rows and the routed block's slack and area.

## Results

Every figure below comes from the clean-clone run of `.ci/run` of 2026-12-25 (`make test`, which ran `signoff run` on signoff/core.toml, signoff/crossings.toml and signoff/tinsel_iq.toml, on commit "Divide-by-four mode at ss, 85 C, 1.08 V with bcs passives: stage 1c between the prescaler and the multiplexer, stage 1b at 1.5 mA, bias reservoirs; gain_div4 and lo_div4_mode met at that crossing"). The locked corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C, wcs passives), ss_hot (1.08 V, 85 °C, wcs passives) and ff_hot (1.32 V, 85 °C, bcs passives). The worst column is the worst corner, and mismatch rows take 30 fixed-seed samples at tt. The netlist column says where the core came from: "merged" is the drawn core extracted by Magic with its fingers merged (layout/merge_fingers.py), the other blocks being schematics with the kit's estimated wire loads between them, and "Magic" is Magic's own finger-by-finger extraction. "Model" is an estimate of the Python model from .noise block runs on the merged core. The datasheet (doc/datasheet.rst) holds every row at every corner and crossing, with the main curves.

| Figure | tt | Worst | Limit | Bench | Netlist |
|---|---|---|---|---|---|
| conversion gain, 10 MHz IF, lower of I and Q, 2.4 GHz LO | 34.0 dB | 32.0 dB (ss_hot) | at least 28 dB | demod | merged |
| conversion gain, 0.9 GHz LO | 34.4 dB | 32.6 dB (ss_hot) | at least 28 dB | demod | merged |
| input noise at 5 MHz IF, 2.4 GHz LO, DSB, without the source | 1.11 nV/√Hz | 1.51 nV/√Hz (ss_hot) | at most 6 nV/√Hz | model_noise | model |
| flicker corner, 2.4 GHz LO | 34.1 kHz | 40.3 kHz (ss_hot) | at most 100 kHz | model_noise | model |
| model gain against the transistors, 2.4 GHz LO | 0.23 dB | 0.65 dB (ss_cold) | at most 1 dB | model_gain | model, merged |
| I/Q gain imbalance, 2.4 GHz LO | −0.012 dB | −0.068 dB (ss_hot) | at most 0.2 dB (stretch) | demod | merged |
| the same at 3 sigma of mismatch, held-phase .ac estimate | | 0.194 dB | at most 0.2 dB (stretch) | iq_balance | merged |
| supply power, 2.4 GHz LO | 31.4 mW | | at most 35 mW (tt) | demod | merged |
| largest signed switch DC current, share of the Gm branch | 0.25 % | 0.34 % (ss_cold) | at most 5 % | switch_dc | merged |
| the same at 3 sigma of mismatch | | 1.05 % | at most 5 % | switch_dc | merged |
| LO quadrature phase error at 3 sigma of mismatch | | −2.96° and +3.02° (not met) | within ±2° | lo_phase | merged |
| fundamental of the differential gate voltage, 2.5 GHz LO | 1.36 V | 1.16 V (ss_hot) | at least 1.1 V | lo_phase | merged |
| TIA differential loop phase margin | 66.8° | 63.4° (ff_hot) | at least 55° | tia_loop | merged |
| TIA common-mode loop phase margin | 64.9° | 64.9° (tt) | at least 55° | tia_loop | merged |
| Gm common-mode loop phase margin | 69.8° | 69.8° (tt) | at least 55° | gm_loop | merged |
| Cpar, total capacitance of one Gm output node | 285.7 fF | 291.6 fF (ss_hot) | at most 300 fF | core (core configuration) | Magic |
| the same on the merged netlist | 285.6 fF | 291.6 fF (ss_hot) | at most 300 fF | core | merged |
| Gm output CM with the LO stopped, from vcm | 3.3 mV | 7.8 mV (ss_cold) | at most 50 mV | core | merged |
| power-up settling of the Gm and TIA CMs | 380 ns | 535 ns (ss_hot) | at most 1000 ns | powerup | merged |
| op-amp input noise at 5 MHz | 3.2 nV/√Hz | 3.8 nV/√Hz (ss_hot) | at most 4 nV/√Hz | opamp | schematic |
| op-amp input noise at 100 kHz | 5.1 nV/√Hz | 5.8 nV/√Hz (ss_hot) | at most 6 nV/√Hz | opamp | schematic |

Cpar is met with 8.4 fF to spare at ss_hot, since the Gm's PMOS cascode is 130 µm wide. Most of it is the capacitance of the Gm and switch devices, and the extracted wiring capacitors on each Gm output sum to about 14 fF (Magic's netlist from `make core-netlist`). At the crossings (signoff/crossings.toml, merged netlist, the same run) the gain is at least 30.5 dB (ss, bcs passives, 85 °C, 2.4 GHz LO), the switch DC current at most 0.24 %, and the phase margins at least 65.5° (DM), 61.2° (CM) and 64.7° (Gm CM). The largest switch gate-source voltage in a run that stops 2fLO three times and restarts it is 1.278 V at ss, −40 °C and 1.32 V, and 1.196 V at ff, −40 °C and 1.32 V, within the kit's 1.65 V. While 2fLO is stopped the divider comes to rest: its outputs swing 16 µV over the last 5 ns of each stop at both corners (lo_rest row, at most 10 mV). At ss, 85 °C, 1.08 V with bcs passives the ÷4 mode gives 31.25 dB of gain at 1.2 GHz LO (gain_div4), and after a change from ÷2 into ÷4 mode with the control block acting the switch gates carry 1.190 V of fundamental at 1.2 GHz LO over 10 to 35 ns after lo_hold falls (lo_div4_mode, at least 1.1 V). The drawn core is clean in DRC and LVS and covers 16,444 µm².

The noise rows take the higher of the model's two forms of the op-amp factor, the first-order 2π·fLO·Cpar/gm + 1/(gm·Rf) and the fuller (π/2)·(2π·fLO·Cpar/gm + 1/(gm·Rf) + 1/(gm·rout)), which is the fuller at every corner. A transistor run with a tone in series with one op-amp input gave a factor up to 3 % above the fuller form at 2.4 GHz LO and 13 % above it at 0.9 GHz on the first LO chain (datasheet, Input noise).

The LO chain was redesigned within its allowance of 11 mA: a level converter whose last stage is the multiplexer of the divide-by-four path, tail-less latches with larger clock devices biased above threshold, and drivers whose devices are separate finger instances. It draws 8.85 mA at tt and 2.4 GHz LO (`make supply`), and its per-stage budget (`make lo-budget`) gives 0.86° of sigma: level converter 0.137°, divider 0.61°, drivers 0.60°. `make lo-band` records the phase at both band edges (−0.73° and +0.64° at 0.7 GHz LO, −2.89° at 2.5 GHz LO, 30 samples at tt) and the gate fundamental with a 0.7 GHz clock (1.387 V at tt, 1.254 V at ss_cold), on the chain before the ÷4 path's second stage and the bias reservoirs; it was not rerun since. The design note LO quadrature phase over mismatch holds the variants, the three attempts and the budget.

The verdicts of this run are SIGNOFF PASS for the core and the crossings and SIGNOFF OPEN for signoff/tinsel_iq.toml, whose only failing row is the LO phase over mismatch, 27 of 28 rows met and its 3 faults caught. That row is not met after three recorded attempts of the redesigned chain and stands in signoff/pending, which `make test` prints, so a release is not signed off while it does. Devices added to the chain redraw its mismatch samples without a change of its per-stage budget (design note LO quadrature phase over mismatch, Sample redraws from added devices). The pending list also holds the gain steps, which are not built, and the gate fundamental in ÷2 mode at ss, 85 °C, 1.08 V with bcs passives and 2.5 GHz LO, 0.603 V against the 1.1 V that the lo_fundamental row holds at the locked corners, which no row holds at the crossings.

CI (`.ci/run`, which runs `make test`) exited 0 on that clean clone, in a temporary folder whose name holds capitals, with CI=true and an empty HOME on this 8-core machine: pytest 224 passed and the verdicts above, in 20.7 minutes and 128.8 CPU-minutes of user time (0.5 more of system time), within the 150 CPU-minutes that the plan allows. A second clean clone, of commit "Level converter comments say what the reservoir and the wider transmission gate do, as the chain-alone runs showed", which changes only documents and comments after it, gave the same verdicts and figures in 23.0 minutes and 147.4 CPU-minutes. Clean clones on this machine have read between 128 and 174 CPU-minutes, so the margin to 150 is not assured.

The doc folder holds the datasheet (Datasheet), the design review with the runs that cover its findings (Design review), the headroom at the slow corner (Headroom at ss_cold), the design failures met on the way (Design failures) and the attempts at the LO phase row (LO quadrature phase over mismatch).

## Use

    make typ       # whole demodulator at tt, 2.4 GHz LO: I and Q gain, I/Q phase, output DC
    make test      # pytest, then signoff run on every configuration in signoff/
    make core-gds  # draws the core into build/gds/core.gds
    make core-pex  # extracts the core, then Cpar and the gain at tt on the extracted core

`make corners` and `make mc` run the benches over the corners and over 30 fixed-seed mismatch samples. `make noise LO=2.4e9` runs the model's .noise block runs (the Gm with rf_input, the op-amp and Rf) and prints the input noise estimate at 5 MHz, the flicker corner and each term, with both op-amp factors and the factor of a transistor run (`python -m tinsel_iq.model --lo 2.4e9 --if 5e6` gives the estimate alone). Three benches in signoff/tinsel_iq.toml have no row and are run at tt by their own targets: `make loop-step` steps the current into the I TIA inputs with the LO chain running (tia_step) and runs tia_loop beside it, `make rf-pins` gives the input impedance at the RF pins and the gain from the source EMF at 0.9 and 2.4 GHz LO (rf_pins), and `make supply` gives the supply current of every block at 2.4 GHz LO (supply). `make plots` makes the datasheet runs at tt (each in its own folder under build/signoff, with the command that made it) and draws their curves into doc/curves, and `make draw` redraws them from the runs already there. `make logic` runs the control block's testbench on its RTL and its gate-level netlist, `make flow` routes it, and `make cosim` builds its d_cosim model and runs it alone (bench/control_cosim.sp). `make lo-duty` gives the ÷2 mode's LO phase with a 2fLO of 49 % duty, `make div4-low` the ÷4 gain at 0.45 GHz LO at the corners that CI leaves out, and `make mode-cosim` the mode change with d_cosim inside the whole-circuit transient. Each target installs the Python packages that it needs (numpy, scipy, pytest, matplotlib).

## Sign-off

The project needs `signoff`, the sign-off command that is installed on the design machines (`signoff help`). `make test` runs it on three configurations. signoff/tinsel_iq.toml runs every bench at the locked corners (tt; ss at 1.08 V and −40 °C; ss at 1.08 V and 85 °C; ff at 1.32 V and 85 °C), with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the limits in signoff/tinsel_iq.limits.toml, a locked copy that is never edited. signoff/crossings.toml runs the gain, switch DC, loop and gate stress rows at the crossings of the specification's ranges. signoff/core.toml judges the drawn core alone: DRC, LVS, extraction and its Cpar row. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Core layout

![The drawn core: both Gm stages above, both quads between them and the NMOS rows](doc/core_layout.png)

The core (both Gm stages and both quads) is drawn by layout/core.py, a klayout.db script that places the kit's PCells. Each Gm's NMOS and PMOS pairs are interdigitated in one row with a dummy at each end, each quad's four switches share one common-centroid row, and the Q half is the mirror image of the I half. Each Gm output runs as one straight line from the pair's drains to the switch sources. Magic extracts every finger as its own device, so layout/merge_fingers.py merges the fingers of each device back into one instance, with every extracted capacitor kept, and the locked rows simulate that netlist in place of the schematic core (`make core-netlist`). The kit's PSP cards give a device of ng fingers the outer fringe capacitance of one finger, so the merger adds the fringe of the other fingers as fixed capacitors from the gate to the drain and to the source, read from the kit's cfrw. The merged netlist then reads the Cpar of Magic's own. The picture is drawn by layout/core_png.py.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the top level tinsel_iq |
| layout/ | the core's layout script, the finger merger for its extraction, and the script that draws its picture |
| bench/ | ngspice decks, one a bench, and the model's block-run decks (model_*.sp) |
| tinsel_iq/ | the model of gain and noise (model.py) and its block runs (model_runs.py), measurement code (tone gain and phase, I/Q figures, switch currents found by connectivity, power-up settling, step response, input impedance), the top-level variants that the command benches write, and the datasheet's plots, tables and area estimate |
| tests/ | pytest cases of the measurement code; tests/cases holds inputs written for them, tests/faults the planted faults |
| rtl/ | the control block (control.sv) and its self-checking Icarus testbench |
| flow/ | the script and settings that run the kit's stock OpenROAD flow on the control block into build/flow |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet with its curves (doc/curves) and generated tables, design review, headroom table and design notes |
