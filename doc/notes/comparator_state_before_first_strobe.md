# Comparator state before the first strobe

## What was seen

The cdac bench with the comparator on the top plates in place of two nfet gates, first cut without a lead strobe, gave a bit-3 split of 0.70 LSB where the array gives 1.0 (msb_split_units, tt, schematic). Over the step of the TOPP bit-3 group, which is taken across the first held strobe, TOPP fell by 192.6 mV where 7.5 units give about 170 mV, and TOPN, which is not switched, fell by 11.9 mV. The later group steps kept their 4 : 2 : 1 ratio within 0.5 %. While the comparator was latched after that strobe, the held difference was pulled by 50 mV.

## Cause

The residue depends on the state in which the comparator meets the first held strobe. With one earlier strobe it falls to less than half (below), so part of the charge that the strobe moves onto the input gates is not returned by the reset, and the comparator carries state from one strobe to the next through inner nodes that its reset does not restore. Which nodes these are was not examined.

## Fix

In a conversion the comparator has always been clocked before, by the previous conversion. The bench now gives it a lead strobe at 20 ns, while the plates still track the lines and any kick is absorbed by the line drivers. With it the bit-3 split reads 0.975 LSB, TOPN falls by 8.1 mV over the first held step and the offset reads 0.295 LSB (`signoff sim signoff/sylmac.toml cdac --corner tt` at commit e34fafd, schematic). The residue that is left still shows that the first held decision of a conversion disturbs the plates, by about 0.2 LSB at tt, and that what it leaves depends on the comparator's history. The comparator is being redesigned, and the bench instantiates it by name, so these figures must be taken again on the new design.
