# Comparator attempt 2: narrower, longer input pair and a larger tail capacitor

## What was changed

From attempt 1, the input pair became 10/3 with two fingers (the same 30 um2, with half the source and drain area, to reduce the charge that COMMON dumps into the tail capacitor), and the tail capacitor became 7.5 x 7.5 um (about 120 fF).

## Figures

All from the schematic, on an uncommitted state of xschem/comparator.sch on top of commit 2f92320. The offset run is the committed deck (30 comparators, 6 search steps over 12 mV, outputs read 9 ns after the strobe), `signoff sim signoff/sylmac.toml comparator_offset --corner tt --samples 2 -j 2`.

| Figure | Result |
|---|---|
| offset sigma at VDD, tt | 3.60 and 3.93 mV (30 comparators in each of 2 samples; some trip points clip at the 5.9 mV end of the search) |
| offset sigma at VDD - 0.16 V, tt | 2.60 and 2.82 mV |
| offset mean | -0.06 to 0.31 mV |
| history error | -0.30 mV at VDD, -0.33 mV at VDD - 0.16 V |
| energy per conversion, tt | 1.42 pJ |
| first-stage gain when XP has fallen by 0.35 V, tt | 7.7 (against 11 with the 20/1.5 pair) |

## Why it missed

The comparator now decided at fs within 3.4 ns, but the offset grew. The pair's lower W/L runs it at a higher current density, so its gain at the point where the latch starts fell from about 11 to 7.7, and the latch's own mismatch reached the input less divided.
