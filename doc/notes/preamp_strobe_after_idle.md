# Preamplifier ahead of a small StrongARM: the strobe after an idle period

## What was seen

An integrating first stage (a 30 um2 nfet pair whose common source reaches a 45 fF tail capacitor through a switch and a 9 kohm poly resistor) ahead of a StrongARM with a 1/1 um pair, strobed by a delayed copy of CLK, was tried as a successor to the StrongARM. From the second strobe on it decided right at tt and ss, but the comparator bench (`signoff sim signoff/sylmac.toml comparator --corner C`) read its first strobe wrong or after 9.4 ns at tt, ff, sf and fs. The offset run gave 1.7 to 3.0 mV of sigma at VDD at tt and ss, 5 to 6 mV at fs, and 1.21 pJ per conversion at tt.

## Cause

The common source floats between strobes and settles near the input common mode less one threshold, well above where a strobe leaves it. At the next strobe its charge fills the small tail capacitor before the drains fall, so the first stage gives little or no drop in time for the delayed strobe. Even after a strobe, the first stage's gain when the second stage fired was only 7 to 9 at VDD (tt), because the pair's channel charge first lifted the drains about 0.15 V above VDD. The fixed delay costs 43 fC per strobe and had to cover ss, so at fs the second stage fired before the first stage had done its work.

## Fix

Not kept. The chosen comparator lets its latch start when the drains themselves have fallen far enough, and stops the first stage once the latch has decided (Comparator).
