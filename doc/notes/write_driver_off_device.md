# Write driver device on one line only

## What was seen

At sf the dot product s = 0 read code 1. The design review (The write driver leaves one data device on the line during computation) found that the write driver hangs a different device on each line between writes, which pushes s = 0 towards code 1.

## Cause

Each side of the write driver was a stack of an enable device at the supply and a data device next to the line. Between writes the enable devices were off, but the data devices followed the last written bit. After a +1 write WDATAB was low, so the data pfet on BLB stayed on and hung its channel and the inner diffusion of the stack on BLB alone, about 3 fF. After a -1 write the same happened on BL. The two lines therefore carried different capacitance during evaluation and sampling, which moves the difference at s = 0 by about 1 mV, in the direction of the last write.

## Fix

The two devices of each stack swapped places (xschem/write_driver.sch). The enable pfet (gate WENB) and the enable nfet (gate WEN) now sit next to BL and BLB, and the data devices sit at the supplies. Between writes both lines see the same off enable pair whatever was written last. Sizes are unchanged, so the write strength through the stack is the same.

## Result

Every code of the 33 dot products was compared before and after, with `signoff sim signoff/sylmac.toml dotproduct --corner C -j 1` for each corner, on the extracted column and the other blocks from their schematics. Before is commit 2f92320 and after is commit 0f91fe2, which changes only the write driver. The codes that moved are:

| Corner | s | Code before | Code after |
|---|---|---|---|
| tt | +8 | 9 | 8 |
| tt | +9 | 10 | 9 |
| ff | -6 | -8 | -9 |
| ff | -4 | -5 | -6 |
| sf | 0 | 1 | 0 |
| sf | +11 | 15 | 14 |
| fs | -8 | -5 | -6 |

Every other code is the same, and at ss no code moved. The code of s = 0 is 0 at every corner after the change. Sign and monotonic errors stay at 0 at every corner, and code_error_max at tt stays at 1 (s = +7 and +10 to +14 still read one high). The full codes after the change:

| s | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -16 | -16 | -10 | -16 | -16 | -11 |
| -15 | -15 | -10 | -16 | -16 | -11 |
| -14 | -14 | -9 | -16 | -16 | -10 |
| -13 | -13 | -8 | -16 | -16 | -9 |
| -12 | -12 | -8 | -16 | -15 | -8 |
| -11 | -11 | -7 | -16 | -14 | -8 |
| -10 | -10 | -6 | -14 | -12 | -7 |
| -9 | -9 | -6 | -13 | -11 | -6 |
| -8 | -8 | -5 | -11 | -10 | -6 |
| -7 | -7 | -4 | -10 | -9 | -5 |
| -6 | -6 | -4 | -9 | -7 | -4 |
| -5 | -5 | -3 | -7 | -6 | -3 |
| -4 | -4 | -2 | -6 | -5 | -3 |
| -3 | -3 | -2 | -4 | -4 | -2 |
| -2 | -2 | -1 | -3 | -2 | -1 |
| -1 | -1 | -1 | -1 | -1 | -1 |
| 0 | 0 | 0 | 0 | 0 | 0 |
| +1 | 1 | 1 | 2 | 2 | 1 |
| +2 | 2 | 2 | 3 | 3 | 2 |
| +3 | 3 | 2 | 5 | 4 | 3 |
| +4 | 4 | 3 | 6 | 6 | 3 |
| +5 | 5 | 4 | 8 | 7 | 4 |
| +6 | 6 | 4 | 9 | 8 | 5 |
| +7 | 8 | 5 | 11 | 9 | 5 |
| +8 | 8 | 6 | 12 | 10 | 6 |
| +9 | 9 | 6 | 14 | 12 | 7 |
| +10 | 11 | 7 | 15 | 13 | 8 |
| +11 | 12 | 8 | 15 | 14 | 8 |
| +12 | 13 | 8 | 15 | 15 | 9 |
| +13 | 14 | 9 | 15 | 15 | 10 |
| +14 | 15 | 10 | 15 | 15 | 10 |
| +15 | 15 | 10 | 15 | 15 | 11 |
| +16 | 15 | 11 | 15 | 15 | 12 |

Each run took 4.2 to 5.1 CPU-minutes on the same machine, before and after alike. The shift in the sampled difference itself was not measured, because the dotproduct deck does not save the top plates.

The line sweep of the model bench shows the shift on the lines. Its path deck ties the write driver's inputs low, as after a -1 write. With `signoff sim signoff/sylmac.toml model --corner tt` at commit 2f92320 and at commit 0f91fe2 (extracted column), V(BLB) - V(BL) at 59 ns moved as follows:

| s | Before (mV) | After (mV) | Change (mV) |
|---|---|---|---|
| -16 | -366.02 | -365.93 | +0.09 |
| -8 | -183.88 | -183.11 | +0.77 |
| -1 | -24.19 | -22.93 | +1.26 |
| 0 | -1.47 | -0.05 | +1.42 |
| +1 | 21.42 | 22.84 | +1.42 |
| +8 | 180.96 | 183.01 | +2.05 |
| +16 | 363.23 | 365.89 | +2.66 |

At s = 0 the lines now split by 0.05 mV where they split by 1.47 mV (0.065 LSB) before. The same runs gave bitline_error_lsb 0.1112 and 0.1117, sign_margin_sigma 6.093 and 6.07, and gain_error_pct 1.027 and 1.402, so the model still follows the column.
