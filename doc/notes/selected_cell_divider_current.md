# Divider current in every selected cell

## What was seen

With all sixteen inputs active in each of eight back-to-back conversions and seeded random weights, the power bench gave 61.1 uW at tt (`signoff sim signoff/sylmac.toml power --corner tt` on the random_all pattern, schematic) against the specification's 50 uW (VDD 57.8 uW, VWL 3.0 uW, VREF 0.4 uW). The bench's own seeded random inputs, about half of them active, had given 42.5 uW, so the row passed with a pattern that does not draw the most. Of the 6.4 pC taken from VDD in each conversion, 1.26 pC flowed while C0 was high, 1.43 pC during evaluation and 0.96 pC in the 10 ns after the wordlines fell.

## Cause

The divider foot was a 4/0.15 um nfet. At VWL = 0.85 V it was fully on and pulled the load gate to ground, so each selected cell drew the full current of both diodes and of the load on its stored-low node, about 7 uA, for the 30 ns that its wordline was high. After the wordline fell, the long 0.42/10 um diode needed tens of ns to recharge the load gate, and the load kept feeding the stored-low node meanwhile.

Sizing alone did not help. A longer diode or a weaker load lowered the current while the wordline was high, but the slower recovery of the load gate gave most of it back, and the load became too weak for writes at ss. A weaker foot kept the load gate up at VWL, but with a plain load the foot's smaller leakage dropped the hold margin at sf, 85 C far below its limit. Returning each foot to the opposite storage node instead of VSS stopped the current in the stored-low side, but it turned the loads into cross-coupled pull-ups that fight every write, and at sf and ff the written cell flipped only as the wordline fell.

## Fix

The foot is now 0.42/6 um. At VWL it sinks only 0.7 uA against the diode, so the load gate stays near 0.6 V, and at VDD it still sinks 9 uA and pulls the load gate low for writes. The loads are pfet_01v8_lvt 0.42/8 um. In hold their lower threshold multiplies the current that the foot's leakage sets in the diode, so the hold margin is 121 at sf, 85 C, where it was 33. The diode is 0.42/2 um, so the load gate recovers quickly after the wordline falls and the load passes less charge meanwhile.

With these sizes the power bench gives 42.1 uW with every input active (`signoff sim signoff/sylmac.toml power --corner tt`, schematic). The typical LSB rose from 20.98 mV to 22.2 mV, because the selected cell's load no longer feeds its stored-low node, which now sits about 6 mV lower during evaluation and gives the access device 5 % more current. VREF follows the LSB.

The low-Vt loads raise the standby current. At ff, 85 C the standby bench gives 1.54 uA where it gave 0.13 uA (`signoff sim signoff/sylmac.toml standby --corner ff`, schematic), because the load gates settle slowly after the last wordline pulse and the loads amplify the remaining offset. This is within the specification's 5 uA.
