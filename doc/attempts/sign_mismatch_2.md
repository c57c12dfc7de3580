# sign_mismatch, attempt 2: quarter unit before the sign, three quarters after

Design: DOFS moves a quarter-unit plate on TOPN before the sign decision, and the bit-3 groups are 7.5 units on TOPP and 8.5 units on TOPN, so the later decisions see three quarters of a unit. s = +1 and s = -1 lie (g - 0.25) LSB from their thresholds, about 9 mV at fs.

Runs and results:

| Circuit | fs, 16 samples | ss, 16 samples |
|---|---|---|
| first cell, schematic with estimated wire loads | 0 sign errors, smallest input 8.17 mV | 0 sign errors, smallest input 7.65 mV |
| present cell, extracted column (CI run of commit 65ead02) | 1 sign error: sample 14 reads s = -1 as 0 with 9.90 mV at the sign decision | 1 sign error: sample 14 reads s = -1 as 0 with 8.64 mV at the sign decision |

The other 15 samples at each corner hold, with at least 8.83 mV (fs) and 7.97 mV (ss) at every strobe. Missed on the extracted column. The mismatch draws of a sample follow the order of the devices in the netlist, so sample 14 of the extracted column is not the same die as sample 14 of the schematic.
