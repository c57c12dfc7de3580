# Ripple shift measured against a conversion with another history

## What was seen

The ripple bench compared each rippled conversion with one clean conversion of the same dot product. At s = 0 it reported a shift of 0.134 LSB at tt, but the rippled samples at all four phases were displaced in the same direction, by 2.1 to 2.8 mV, which a square ripple of alternating phase does not do. When the program was regrouped so that the rippled conversions followed the clean one directly, the s = 0 shift fell to 0.016 LSB and the s = +8 and s = -8 shifts rose from 0.035 to 0.10 and 0.12 LSB, again with every phase displaced the same way.

## Cause

A conversion that follows writes does not sample the same difference as one that follows a conversion. In the schematic at tt, s = +8 sampled 166.57 mV after four writes and 165.04 mV after a conversion of the same inputs, and s = -8 sampled -167.10 mV and -165.08 mV. In the old program the clean s = 0 conversion followed the first sixteen writes, while each rippled one followed four writes of rows 4 to 7, so the shift contained the difference between those two histories. Cells that have just been written, or just been read, have not yet returned to their resting load bias, so the next read of them starts from a slightly different cell current.

## Fix

Each group of the ripple program now starts with one conversion that is not measured, followed by the clean conversion and the four rippled ones, all with the same inputs. Every measured conversion therefore follows a conversion of the same dot product, and the shift contains only the ripple. The schedule marks the lead conversion as not measured and the measurement skips it.

With this program the ripple figures at tt are 0.0135, 0.034 and 0.033 LSB for s = 0, +8 and -8 at commit 5fcdc43, and 0.013, 0.036 and 0.035 LSB once the benches restored trtol 7 (`signoff sim signoff/sylmac.toml ripple --corner tt`, schematic). The sampled differences quoted above come from the first of these two runs. The history effect itself, up to 2 mV or 0.1 LSB, remains a property of the circuit. It appears in the dotproduct bench, where every value follows a write, and it is not yet a term of the model.
