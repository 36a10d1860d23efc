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

With RF above LO, outi leads outq by 90°, so that I + jQ holds the wanted channel at +IF.

## Results

Every figure below comes from ngspice on the schematic netlists with the kit's estimated wire loads (no block is drawn yet), run by `signoff sim signoff/tinsel_iq.toml BENCH --corner tt` at 1.2 V and 27 °C. The noise figures are the op-amp's own, from `.noise` in bench/opamp.sp.

| Figure | Value | Limit | Bench, corner, netlist |
|---|---|---|---|
| conversion gain, 2.4 GHz LO, 10 MHz IF (lower of I and Q) | 34.0 dB | at least 28 dB | demod, tt, schematic |
| I/Q phase error | −0.20° | | demod, tt, schematic |
| I/Q gain imbalance | −0.02 dB | at most 0.2 dB (stretch) | demod, tt, schematic |
| output common mode | 0.345 V | | demod, tt, schematic |
| supply power | 27.5 mW | at most 35 mW | demod, tt, schematic |
| largest switch DC current | 0.84 % of the Gm branch | at most 5 % | switch_dc, tt, schematic |
| LO quadrature phase error | −0.04° | within ±2° at 3 sigma | lo_phase, tt, schematic |
| TIA differential loop phase margin | 74.1° | at least 55° | tia_loop, tt, schematic |
| TIA common-mode loop phase margin | 58.4° | at least 55° | tia_loop, tt, schematic |
| Gm common-mode loop phase margin | 76.3° | at least 55° | gm_loop, tt, schematic |
| op-amp input noise at 5 MHz | 3.2 nV/√Hz | 4 nV/√Hz budget | opamp, tt, schematic |

The figures at the other corners, over mismatch, and those that wait for the model or the drawn core, are listed with their state in signoff/pending, which `make test` prints. The doc folder holds the design review with the runs that cover its findings (Design review), the headroom at the slow corner (Headroom at ss_cold), the design failures met on the way (Design failures) and the attempts at the LO phase row (LO quadrature phase over mismatch).

## Use

    make typ     # whole demodulator at tt, 2.4 GHz LO: I and Q gain, I/Q phase, output DC
    make test    # pytest, then signoff run on every configuration in signoff/

`make corners` and `make mc` run the benches over the corners and over 30 fixed-seed mismatch samples. Each target installs the Python packages that it needs (numpy, pytest).

## Sign-off

The project needs `signoff`, the sign-off command that is installed on the design machines (`signoff help`). It runs every bench at the locked corners (tt; ss at 1.08 V and −40 °C; ss at 1.08 V and 85 °C; ff at 1.32 V and 85 °C), with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the limits in signoff/tinsel_iq.limits.toml, a locked copy that is never edited. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the top level tinsel_iq |
| bench/ | ngspice decks, one a bench |
| tinsel_iq/ | measurement code: tone gain and phase, I/Q figures, switch currents found by connectivity, power-up settling |
| tests/ | pytest cases of the measurement code; tests/cases holds inputs written for them |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, headroom table and design notes |
