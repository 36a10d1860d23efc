Design failures
===============

Each failure met while the blocks were sized is kept here with its cause and its fix. The runs were made at the typical corner unless a corner is named.

Core path
---------

Replica buffer away from vcm
   The vcm buffer in the replica settled at 0.45 V. Its 4/2 µm input pair needed 0.35 V of overdrive and starved the tail. The pair was widened and the mirror current density lowered.

Mirror ratios off by 20 %
   Single-finger devices of 4 µm and 12 µm did not mirror in the ratio of their widths, because of the narrow-width effect. Every ratioed pair now has equal finger widths and sets the ratio by the number of fingers.

Cpar of 515 fF
   The first Gm and quad put 720 µm of device width on each Gm output, and the gate-drain overlap alone was near 0.45 fF/µm. The NMOS pair went down to 200 µm, the switches to 36 µm, and the PMOS pair now sits behind a 150 µm cascode.

Cpar of 380 fF at ff_hot
   With its gate at vss the PMOS cascode fell into triode at 0.15 V of source-drain voltage. A small generator in gm now sets the cascode gate, near vss at ss_cold and about 0.17 V higher at ff_hot.

gm of 33 mS at ss_hot
   Both pairs were pushed into triode by saturated tails at 0.12 to 0.23 V. Both tails now run in triode at a few tens of millivolts, and copies of the pair over the tail in rf_input set the gate bias of each pair.

Gm common-mode loop with 9° of phase margin
   The first gm_cmfb crossed over at 25 MHz. The compensation capacitor was raised to 8.5 pF and the error-amplifier tail halved to 10 µA, which puts the crossover at 2 to 3 MHz, below the Rf·Cf pole.

Gm CMFB out of range at ss_hot
   The triode PMOS tail needs 110 to 130 µA in its gate diode at ss_hot, and the loop gain fell to 14 with 17 to 32 mV of common-mode error. The fixed share of the diode current went from 40 µA to 80 µA.

PMOS pair imbalance of 4.4 % at 3 sigma
   At L = 0.13 µm the kit's per-device length mismatch, which does not scale with area, dominated the pair. The pair moved to L = 0.2 µm, which gives about 1.5 %.

Gm branch current of 1.92 mA
   The diode-connected copy of the pair in rf_input ran at a higher drain voltage than the pair. The copy was narrowed to 4.7 µm, which restores 2.00 mA.

PMOS mirrors out of headroom at ss_cold
   The references in gm_cmfb and the replica ran at 10 µA/µm and left no source-drain voltage for their outputs. The reference current density was lowered four times.

False operating point in the core bench
   A 1 GΩ feed that broke the loop for the operating point, with the gate leakage of the 750 µm tail, left the outputs at 0 V. A 1 MΩ feed fixed it.
