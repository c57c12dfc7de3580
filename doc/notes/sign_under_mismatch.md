# Single-row signs lost under mismatch at fs

## What was seen

The sign_mismatch bench (one write of +1 to row 0, one of -1 to row 1, each row converted alone) ran at fs with 16 mismatch samples, `signoff sim signoff/sylmac.toml sign_mismatch --corner fs`. Samples 2 and 14 read s = -1 as code 0, and the smallest comparator input of any strobe was 3.48 to 4.53 mV over the 16 samples. The nominal run was right. The figures are from the schematic.

## Cause

The offset capacitor was half a unit, switched before the sign decision, so every threshold lay half an LSB below a whole count. At fs the code gain is 0.68, so s = +1 and s = -1 sat only (0.68 - 0.5) x 20.98 mV = 3.8 mV from their thresholds. With one active row the sign decision is made with both top plates about 12 mV below VDD, where the comparator's offset sigma is 3.43 mV, so about one sample in eight is expected to fail on s = -1. No systematic shift is needed to explain the two failures.

The LSB could not simply grow. Three sigma at this gain needs about 57 mV, far above the 33 to 35 mV that the VREF switch and the line headroom allow.

## Fix

The offset is split between the sign decision and the later decisions. DOFS now moves a quarter-unit plate on TOPN before the sign decision, and the bit-3 groups are 7.5 units on TOPP and 8.5 units on TOPN. Whichever group moves after the sign decision, the difference gains another half unit, so the later decisions see three quarters of an LSB. s = -1 is then (g - 0.25) LSB from the sign threshold and s = +1 is (g - 0.25) LSB from its last threshold. The dummies were resized so that each side still holds 16.5 units of the same plates, so C(top), the DAC step and VREF are unchanged. The sequencer is unchanged, because the split needs no new control.

With a gain of exactly one the code is s for every s except +16. The code stays monotonic at every gain, because a value whose sign decision is negative can only give a code of -1 or below, and the quarter LSB keeps s = 0 off a tie.

After the fix the same bench gave 0 sign errors in 16 samples at fs and at ss, with smallest comparator inputs of 8.17 to 9.32 mV at fs and 7.65 to 8.60 mV at ss (`signoff sim signoff/sylmac.toml sign_mismatch --corner CORNER --samples 16 -j 2`, schematic with the first cell). On the extracted column with the present cell, sample 14 reads s = -1 as 0 at fs and at ss, while the other 15 samples hold (CI run of commit 65ead02). A first offset of 0.15 unit did not save it either. The three attempts are recorded with the row on the pending list.

The later offset of three quarters costs accuracy at tt. The whole-circuit sweep (`signoff sim signoff/sylmac.toml dotproduct --corner tt`, schematic) now reads s = +5 to +14 one code high, so code_error is 1 against the specification's limit of 1, where it was 0 with the half-LSB offset. The sampled difference for those values therefore lies 0.25 to 0.5 LSB above s DAC units. Sign and monotonicity stay at 0 errors at tt and fs, the two corners that were rerun.

## Other ways considered

A double-tail comparator, whose offset is set by its 20/1 input pair (about 1.1 mV), would cut the offset by a factor of three but needs a new latch stage and a new decision-time check at fs. A lower common mode for the sign decision would need a common-mode step on both plates before C3 and a second reference. Neither was built, because the split offset needed only capacitors and no change to the sequencer.

The nominal margin of s = -1 is 2.8 sigma at fs and 2.5 sigma at ss against the 3.43 mV offset near VDD, still short of the architecture's three sigma. A smaller first offset (0.15 unit) would move it to about 3 sigma at fs, with s = 0 then 3 mV from a tie at tt. It was not tried.
