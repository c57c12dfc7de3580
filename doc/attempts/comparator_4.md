# Comparator attempt 4: double-tail with a floating common source

## What was changed

The StrongARM was replaced by the double-tail of the present comparator with its common source (COMMON) left floating between strobes, a 6.5 x 6.5 um tail capacitor (about 90 fF) behind a 0.42/0.5 tail switch, and NOR latch pfets of 0.42 um. Every other size is that of the present comparator (Comparator, Sizes).

## Figures

All from the schematic comparator with the extracted column and wordline array, commit 5c925cb, VREF 0.470 V.

| Figure | Result | Run |
|---|---|---|
| comparator energy per conversion, tt, every input active | 1.003 pJ (row comparator_energy, at most 1 pJ) | power bench in `signoff run signoff/sylmac.toml` |
| conversion energy, tt | 6.41 pJ | same run |
| code_error at tt | 2: s = -16 to -12 two codes high, s = +8 to +16 one low | dotproduct in the same run |
| monotonic steps at ss | 1: s = -12 read -6 and s = -11 read -7 | same run |
| DAC unit at tt after a strobe with no input, and after the full-scale strobe | 22.47 mV and 29.5 mV | `signoff sim signoff/sylmac.toml lsb --corner tt` on the same circuit |

## Why it was not kept

Its energy missed the 1 pJ row by 0.3 %, but the floating common source kept a strobe's channel charge on the plates, so the codes of large values broke binding rows 1 and 2 (note Floating common source leaves a strobe's channel charge on the plates).
