# DAC step read from the split bit-3 group

## What was seen

After the bit-3 groups became 7.5 and 8.5 units, the lsb bench gave a DAC step 8.4 % below the LSB at tt, and the row vref_typed failed.

## Cause

The bench stepped the TOPP bit-3 group and divided the step by eight units, but that group now holds 7.5.

## Fix

The bench steps the 4-unit bit-2 group on TOPP and divides by four. The DAC step then lies within 0.04 % of the LSB (`signoff sim signoff/sylmac.toml lsb --corner tt`, extracted column).
