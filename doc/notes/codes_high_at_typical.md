# Codes one high at typical for s = +7 to +14

## What was seen

The dotproduct sweep on the extracted column at tt (`signoff sim signoff/sylmac.toml dotproduct --corner tt`) reads every negative s and s = 0 to +6 exactly, and s = +7 to +14 one code high. code_error is 1, which meets the specification's limit of one code. With the earlier half-unit offset the same sweep read every value exactly.

## Cause

The codes fit a conversion gain of 1.036 to 1.042 DAC units per count at tt. With the three-quarter offset that the later decisions now see, s = +7 reads 8 once the gain passes 1 + 0.25/7. The half-unit offset hid the same gain, because it tolerates up to 1 + 0.5/14.

Where the 4 % comes from is not known yet. The lsb bench, which sets VREF, finds the DAC step within 0.04 % of the LSB. A run of that bench with one earlier wordline pulse, so that the cells carry the history of a previous conversion, moved its LSB by -0.9 %, so the recovery of the load gates does not explain it. The comparator's kickback and the DAC steps during a conversion, which the lsb bench does not exercise, were not examined.

## Fix

None yet. The sign row and the sign_mismatch row need the split offset, and the code-error row holds with one code to spare. A later offset of 0.625 unit instead of 0.75 would read s exactly up to a gain of 1 + 0.375/14 at the cost of 0.125 LSB of the s = +1 margin. Finding the gain error itself is the better way.
