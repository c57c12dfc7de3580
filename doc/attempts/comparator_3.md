# Comparator attempt 3: tail capacitor sized for the slow corners (kept)

## What was changed

From attempt 1, the input pair stayed 20/1.5 with four fingers, and the tail capacitor became 8.5 x 8.5 um (about 150 fF), so that XP and XN fall far enough to start the latch at fs and at ss down to a 1.2 V common mode. This is the committed design (see the comparator write-up for its sizes).

## Figures

All from the schematic at commit eeaaaf3 (the design), with the committed offset deck.

| Figure | Result | Run |
|---|---|---|
| offset sigma at VDD, tt | 3.12 and 3.62 mV (30 comparators in each of 2 samples; some trip points clip at the 5.9 mV end of the search, so the true sigma is larger) | `signoff sim signoff/sylmac.toml comparator_offset --corner tt --samples 2 -j 2` |
| offset sigma at VDD - 0.16 V, tt | 2.17 and 2.47 mV | same run |
| offset mean | -0.08 to 0.23 mV at VDD, 0.07 to 0.19 mV at VDD - 0.16 V | same run |
| history error | -0.27 to -0.33 mV at VDD, -0.32 to -0.34 mV at VDD - 0.16 V | same run |
| energy per conversion, tt | 1.66 to 1.68 pJ (185 to 186 fC per strobe, of which 12 fC in the clock inverter) | same run |

## Why it missed

The offset target (1.0 mV) and the energy target (1 pJ) are both missed. The history error and the mean meet their target together (about 0.5 mV).

The latch starts as soon as XP or XN has fallen by the threshold of MP6 and MP7, about 0.35 V at tt. By then the first stage has a gain of only about 10 (11 at tt and 14 at fs for a 2.3 mV input, measured on a single comparator as the XN - XP difference when XP has fallen by 0.35 V), so the mismatch of the latch's inputs and cross-coupled devices, roughly 30 mV between the two sides, reaches the input as about 3 mV. The pair itself gives about 0.9 mV. The latch can't wait for a larger drop, because at the VDD common mode the drains stop one pair threshold below VDD (see the note Latch input threshold against the first stage's drop). Larger latch devices were tried on a single comparator: 4/0.5 inputs with 2/0.5 cross-coupled nfets took 5.9 ns at fs and VDD - 0.16 V, and 4/1 inputs 9.8 ns, against the 5 ns target. A smaller tail capacitor slows the first stage and raises its gain (attempt 1 gave 1.4 to 1.7 mV), but it fails at fs.

The charge per strobe is set by the tail capacitor, which fills to VCM - Vt (0.93 V at tt and the VDD common mode), and which must be large at the slow corners because COMMON's reset charge and the pair's channel charge take part of it first (see the note Tail capacitor filled before the drains fall).

A design that meets both would need a first stage whose drop at the latch's start is not limited by the pair's threshold, for example a latch driven through a level shift, or a preamplifier with a resistive load ahead of the dynamic stages. Neither was tried.
