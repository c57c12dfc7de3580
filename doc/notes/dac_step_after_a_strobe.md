# DAC step after a comparator strobe

## What was seen

Once the lsb bench strobed the comparator in C3 and C4, as a conversion does, the 4-unit group gave a DAC unit of 21.4 mV at VREF = 0.418 V, against an LSB of 22.95 mV, so vref_typed read -6.7 %. The bench had kept the comparator in reset before and read 22.9 mV per unit. The TOPP group and the TOPN group gave the same step (21.41 and 21.40 mV). After a strobe with the full-scale input of s = +16 on the plates the step read 25.3 mV (`signoff sim signoff/sylmac.toml lsb --corner tt`, schematic blocks with the extracted column and wordline array).

## Cause

The gates of the StrongARM's input pair are about a third of the held top-plate node, and their charge follows the state that the strobe leaves behind. The floating tail node recharges through the pair for many nanoseconds after each reset, so the plates carry a different gate charge when the DAC moves than in a comparator that was never strobed. The DAC unit that a conversion sees is therefore about 7 % below the one of the old bench, and the codes of s = +7 to +14 read one high at tt. After a large input the residue is larger still, which is the comparator's history error.

## Fix

The lsb bench takes the DAC unit from runs with no active row, with both groups in turn, after one strobe, and prints the step after a full-scale strobe apart. VREF was typed anew from it, 0.448 V, and the LSB as 22.94 mV. With that VREF the dotproduct sweep at tt reads every positive code exactly, and the codes of s = -16 to -5 one high (code_error 1). The two halves of the DAC move alike, so the difference between positive and negative values comes from the comparator, whose history after a negative sign decision differs from that after a positive one. The gains that the two sweeps imply (about 1.038 for positive and 1.012 for negative values at 0.418 V) would put every code exactly at a VREF of about 0.428 V, but that VREF is 4.5 % away from the DAC unit that the bench measures, and the reference is set from the bench. A comparator without history is the way to exact codes on both sides.
