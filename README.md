# tinsel-iq

tinsel-iq is an inductorless I/Q passive-mixer demodulator for multiband direct-conversion receivers, for LO frequencies from 0.7 to 2.5 GHz, in IHP SG13G2 on sg13_lv devices at 1.2 V. The RF input drives two complementary transconductors, one for I and one for Q. Each drives its own double-balanced NMOS switching quad DC-coupled, so that the capacitance at the Gm output (Cpar), which multiplies the op-amp noise by about 2π·fLO·Cpar/gm, stays small. Two-stage Miller op-amps with Rf‖Cf feedback turn the switched currents into the baseband outputs. A CML divide-by-two makes the quadrature LO from a 2fLO clock, and scaled inverters drive the switch gates.

```
 rfp,rfn ─ rf_input ─┬─ Gm(I) ─ quad(I) ─ TIA(I) ─ outip,outin
 (MIM, rppd bias)    └─ Gm(Q) ─ quad(Q) ─ TIA(Q) ─ outqp,outqn
                         │ core: two Gm and two quads
 lo2p,lo2n ─ level_converter ─ divider (CML ÷2) ─ 4 × lo_driver ─ switch gates
 ibias ─ bias (mirrors, vcm) ─ every block;  replica ─ switch gate bias
```

Two matched common-mode loops hold the switch DC current near zero. The TIA's own CMFB holds its output common mode at vcm (0.3·vdd). The Gm CMFB senses the common mode of the TIA inputs, through the same kind of resistor network, and moves the Gm's PMOS tail until that is at vcm too. No DC then flows in Rf or in the switches.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| rfp, rfn | input | RF, AC-coupled inside; gain is referred to these pins |
| lo2p, lo2n | input | 2fLO, 1.4 to 5.0 GHz, rail-to-rail differential square wave |
| ibias | input | 50 µA reference current into the IP, from the host |
| outip, outin, outqp, outqn | output | baseband I and Q, common mode at vcm |

With RF above LO, outi is 90° ahead of outq, so that I + jQ holds the wanted channel at +IF.

## Results

Every figure below comes from ngspice on the schematic netlists with the kit's estimated wire loads (no block is drawn yet), from `signoff run signoff/tinsel_iq.toml` (the run of `make test` on a clean clone) at the four locked corners: tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C, wcs passives), ss_hot (1.08 V, 85 °C, wcs passives) and ff_hot (1.32 V, 85 °C, bcs passives). The worst column is the worst corner; mismatch rows take 30 fixed-seed samples at tt. The last two rows are the op-amp's own .noise figures from its bench.

| Figure | tt | Worst | Limit | Bench |
|---|---|---|---|---|
| conversion gain, 10 MHz IF, lower of I and Q, 2.4 GHz LO | 34.0 dB | 32.2 dB (ss_hot) | at least 28 dB | demod |
| conversion gain, 0.9 GHz LO | 34.5 dB | 32.8 dB (ss_hot) | at least 28 dB | demod |
| I/Q phase error, untrimmed | −0.05° | | | demod |
| I/Q gain imbalance | 0.012 dB | −0.027 dB (ss_hot) | at most 0.2 dB (stretch) | demod |
| output common mode | 0.358 V | | | demod |
| supply power, 2.4 GHz LO | 30.3 mW | | at most 35 mW (tt) | demod |
| largest switch DC current, share of the Gm branch | 1.04 % | 1.57 % (ss_hot) | at most 5 % | switch_dc |
| the same at 3 sigma of mismatch | | 2.05 % | at most 5 % | switch_dc |
| LO quadrature phase error at 3 sigma of mismatch | | −4.79° | within ±2° (not met) | lo_phase |
| TIA differential loop phase margin | 66.6° | 63.3° (ff_hot) | at least 55° | tia_loop |
| TIA common-mode loop phase margin | 64.9° | 64.9° (tt) | at least 55° | tia_loop |
| Gm common-mode loop phase margin | 69.1° | 69.1° (tt) | at least 55° | gm_loop |
| Cpar, total capacitance of one Gm output node | 284 fF | 289 fF (ff_hot) | at most 300 fF | core |
| Gm output CM with the LO stopped, from vcm | 3.2 mV | 7.7 mV (ss_cold) | at most 50 mV | core |
| power-up settling of the Gm and TIA CMs | 378 ns | 530 ns (ss_hot) | at most 1000 ns | powerup |
| op-amp input noise at 5 MHz | 3.2 nV/√Hz | 3.8 nV/√Hz (ss_hot) | at most 4 nV/√Hz | opamp |
| op-amp input noise at 100 kHz | 5.1 nV/√Hz | 5.8 nV/√Hz (ss_hot) | at most 6 nV/√Hz | opamp |

The input noise and flicker corner of the whole demodulator and the model's agreement with the transistors wait for the Python model, and the LO phase over mismatch is not met yet. These, and every part not built yet, stand in signoff/pending, which `make test` prints. In the whole sign-off run, with up to eight runs in parallel on 8 cores, one run at tt took about 3.0 minutes for demod, 50 s for switch_dc, 16 s for lo_phase, 14 s for tia_loop, 8 s for gm_loop and 6.8 minutes for powerup, and the whole run took 15 minutes.

The doc folder holds the design review with the runs that cover its findings (Design review), the headroom at the slow corner (Headroom at ss_cold), the design failures met on the way (Design failures) and the attempts at the LO phase row (LO quadrature phase over mismatch).

## Use

    make typ       # whole demodulator at tt, 2.4 GHz LO: I and Q gain, I/Q phase, output DC
    make test      # pytest, then signoff run on every configuration in signoff/
    make core-gds  # draws the core into build/gds/core.gds
    make core-pex  # extracts the core, then Cpar and the gain at tt on the extracted core

`make corners` and `make mc` run the benches over the corners and over 30 fixed-seed mismatch samples. Each target installs the Python packages that it needs (numpy, pytest).

## Sign-off

The project needs `signoff`, the sign-off command that is installed on the design machines (`signoff help`). `make test` runs it on three configurations. signoff/tinsel_iq.toml runs every bench at the locked corners (tt; ss at 1.08 V and −40 °C; ss at 1.08 V and 85 °C; ff at 1.32 V and 85 °C), with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the limits in signoff/tinsel_iq.limits.toml, a locked copy that is never edited. signoff/crossings.toml runs the gain, switch DC, loop and gate stress rows at the crossings of the specification's ranges. signoff/core.toml judges the drawn core alone: DRC, LVS, extraction and its Cpar row. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Core layout

![The drawn core: both Gm stages above, both quads between them and the NMOS rows](doc/core_layout.png)

The core (both Gm stages and both quads) is drawn by layout/core.py, a klayout.db script that places the kit's PCells. Each Gm's NMOS and PMOS pairs are interdigitated in one row with a dummy at each end, each quad's four switches share one common-centroid row, and the Q half is the mirror image of the I half. Each Gm output runs as one straight line from the pair's drains to the switch sources. Magic extracts every finger as its own device, so layout/merge_fingers.py merges the fingers of each device back into one instance, with every extracted capacitor kept, and the locked rows simulate that netlist in place of the schematic core (`make core-netlist`). The picture is drawn by layout/core_png.py.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the top level tinsel_iq |
| layout/ | the core's layout script, the finger merger for its extraction, and the script that draws its picture |
| bench/ | ngspice decks, one a bench |
| tinsel_iq/ | measurement code: tone gain and phase, I/Q figures, switch currents found by connectivity, power-up settling |
| tests/ | pytest cases of the measurement code; tests/cases holds inputs written for them, tests/faults the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, headroom table and design notes |
