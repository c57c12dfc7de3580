# Latch released by nfets at the supply common mode

## What was seen

A double-tail whose latch nodes are held at VSS by two nfets gated by the first stage's drains (DP, DN) was tried as a successor to the StrongARM: a 24 um2 nfet pair with DP, DN and its common source reset to VDD, a 170 fF tail capacitor, and a 0.42/0.5 latch powered through a clocked pfet tail. It decided at every corner, but the offset run (`signoff sim signoff/sylmac.toml comparator_offset --corner C --samples 2 -j 1`, equal bottom plates) gave 10.3 to 12.9 mV of sigma at VDD at tt, 7.5 to 8.5 mV at ss and 5.5 to 6.1 mV at fs, and 2.0 pJ per conversion at tt. With a 10 mV source in series with one gate, a release nfet moved the trip point by 5.8 mV at tt.

## Cause

The release nfets let go near their own threshold above VSS, so DP and DN must fall to about 0.9 V. The pair's source sits one threshold below the VDD common mode, and a drain can't fall below it. At tt the pair's source had to fall to 0.83 V for DP and DN to reach the release point, which put the pair in triode, and DN - DP was only about one times the input when the latch started. At a 1.2 V common mode the same ratio was 17 to 18. The current that the clocked tail pushes through the release nfets before they let go also cost 85 fC per strobe.

## Fix

Not kept. The chosen comparator starts its latch through low-threshold pfets whose threshold is referred to VDD, so the latch starts after a drop that the pair can give at the VDD common mode (Comparator).
