# Comparator attempt 6: common source reset to VDD, tail sized for the reset charge

## What was changed

From attempt 4, a 0.42/0.15 pfet resets COMMON to VDD while CLK is low, so both input devices are off between strobes and return their channel charge to the plates. At each strobe COMMON's charge now goes into the tail first, so the tail was resized. Four tails were tried: a 9.5 x 9.5 um capacitor behind a 0.84/0.5 switch, a 10 x 10 um capacitor behind a 0.42/0.5 switch (kept), and no capacitor with a 0.42/1 or 0.42/2 switch straight to VSS.

## Figures

Charge per strobe and decision time come from the scratch decks of attempt 5 (not committed), each run on the comparator of commit 5d9fadd with only the tail changed. The power and code figures of the kept tail come from `signoff run signoff/sylmac.toml` at commit 9150b16.

| Tail | Charge per strobe, tt | Decision for 2.3 mV at 1.32 V, ss |
|---|---|---|
| 9.5 um capacitor, 0.84/0.5 switch | 177.2 fC | 5.04 ns |
| 10 um capacitor, 0.42/0.5 switch (kept) | 164.8 fC | 6.13 ns |
| 0.42/1 switch to VSS | 186.2 fC | 4.98 ns |
| 0.42/2 switch to VSS | 172.2 fC | 7.78 ns |

With the kept tail the DAC unit after the full-scale strobe equals the one after no input (22.53 mV both at VREF 0.421 V, lsb bench), dotproduct holds code_error 1 at tt with no falling step at any corner, and the power bench gives the comparator 1.43 pJ per conversion against the row's 1 pJ.

## Why it missed

The reset removes the history but re-forms the pair's channel at every strobe. The 30 um2 pair holds about 50 fC of channel charge when COMMON has fallen to its operating level, and that charge is drawn from VDD at every reset, through COMMON's pfet (46 fC per strobe at tt) and the drain resets. The pair's area is set by its own offset (0.87 mV of the 1.15 mV), so it cannot shrink. A comparator within 1 pJ needs a first stage whose channel charge is held between strobes without carrying a history, which none of the six attempts found.
