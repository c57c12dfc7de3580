# sign_mismatch, attempt 1: half-unit offset before the sign decision

Design: one offset capacitor of 0.5 Cu on TOPN, switched after SAMPLE opens and before the sign decision, so every threshold lies half an LSB below a whole count. s = +1 and s = -1 then lie (g - 0.5) LSB from their thresholds, 3.8 mV at fs.

Run: the sign_mismatch bench at fs with 16 fixed-seed mismatch samples, first circuit, schematic with estimated wire loads (`signoff sim signoff/sylmac.toml sign_mismatch --corner fs --samples 16 -j 2`).

Result: samples 2 and 14 read s = -1 as code 0. The smallest comparator input of any strobe was 3.48 to 4.53 mV. Missed.
