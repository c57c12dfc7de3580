# Comparator attempt 5: common source reset by an nfet follower

## What was changed

From attempt 4, an nfet from VDD to COMMON, gated by the local CLK_N, was added to pull COMMON up to about one threshold below VDD in the low half. It was tried as a 0.42/0.15 nfet_01v8 and as a 0.42/0.15 nfet_01v8_lvt. A follower stops one threshold below its gate, so it costs less charge than a reset to VDD.

## Figures

Schematic comparator on scratch decks (not committed) on top of commit 1cb91eb: one comparator on 0.47 pF plates strobed every 20 ns with inputs of +60, -30, +15, -8 and +4 mV at the VDD common mode (charge from the comparator's own supply), and one at 1.32 V with 2.3 mV for the decision time. The DAC units come from `signoff sim signoff/sylmac.toml lsb --corner tt` with the same netlist.

| Figure | nfet_01v8 follower | nfet_01v8_lvt follower | floating (attempt 4) |
|---|---|---|---|
| charge per strobe at tt | 116.9 fC | no decision at 1.32 V | 116.8 fC |
| decision for 2.3 mV at 1.32 V, ss | 6.67 ns | no decision | 4.77 ns |
| DAC unit after no input and after the full-scale strobe, tt | 22.51 and 28.65 mV | 22.91 and 26.78 mV | 22.47 and 29.5 mV |

## Why it missed

A follower pulls COMMON up only towards its own threshold below VDD, and only slowly near that level. The device on the higher plate stayed partly on after a large input, so most of the history remained, and the follower's charge took part of the tail capacitor at the low common mode.
