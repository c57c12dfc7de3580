# Comparator attempt 1: double-tail with an 80 fF tail capacitor

## What was changed

The StrongARM latch was replaced by a double-tail comparator. The first stage is an nfet pair (MN1, MN2, 20/1.5, four fingers, 30 um2 each) whose common source is switched by CLK onto a 6 x 6 um cap_mim_m3_1 (about 80 fF), with XP, XN and COMMON reset to VDD and the capacitor to VSS. The second stage is a latch with pfet_01v8_lvt inputs (2/0.5) below cross-coupled pfets (1/0.3), cross-coupled nfets (1/0.3) and reset nfets on a local CLK_N. The NOR latch is unchanged. The tail switch was 1/0.15.

## Figures

All from the schematic, on an uncommitted state of xschem/comparator.sch on top of commit 2f92320 with the sizes above.

| Figure | Result | Run |
|---|---|---|
| offset sigma at VDD, tt | 1.43 and 1.67 mV (32 comparators in each of 2 samples) | `signoff sim signoff/sylmac.toml comparator_offset --corner tt --samples 2 -j 2` (deck with 32 comparators, 7 search steps over 16 mV, outputs read 6 ns after the strobe) |
| offset sigma at VDD - 0.16 V, tt | 1.21 and 1.33 mV | same run |
| history error at VDD, tt | -0.33 mV | same run |
| energy per conversion, tt | 1.14 pJ (126 fC per strobe with the clock inverter) | same run |
| drop of XP at fs, 2.3 mV input | 0.36 V at VDD, 0.14 V at VDD - 0.16 V, no decision | single comparator on 0.47 pF plates, `signoff sim` on a scratch deck |

At VDD - 0.16 V the same run read a history error of 5.7 mV, but 353 to 361 of its 896 measuring strobes had not settled when the outputs were read, so the NOR latch still held the history strobe's decision. The bench now reads the outputs 9 ns after the strobe.

## Why it missed

The offset missed 1.0 mV by about half, and the comparator did not work at fs. The tail capacitor was filled by the reset charge of COMMON and by the pair's channel charge before XP and XN had fallen far enough to start the latch (see the note Tail capacitor filled before the drains fall).
