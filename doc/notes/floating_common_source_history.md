# Floating common source leaves a strobe's channel charge on the plates

## What was seen

With the double-tail comparator's common source (COMMON) left floating between strobes, the whole-circuit benches read the large codes wrong. At tt the dotproduct sweep read s = -16 to -12 two codes high and s = +8 to +16 one low (code_error 2), and at ss it read s = -12 as -6 and s = -11 as -7, a falling step (`signoff run signoff/sylmac.toml`, commit 5c925cb, VREF 0.470 V). The lsb bench gave a DAC unit of 22.47 mV after a strobe with no input, and 29.5 mV after a strobe with the full-scale input of s = +16 on the plates (`signoff sim signoff/sylmac.toml lsb --corner tt` on the circuit of commit 5c925cb).

## Cause

A copy of the lsb bench that printed the plates and COMMON showed the mechanism at tt. Before the full-scale strobe COMMON sat at 1.38 V, about one threshold below the higher plate. The strobe pulled COMMON down to 0.93 V, and the device on the higher plate formed its channel, which took 58 mV from TOPP against 7 mV from TOPN. In the low half COMMON rose only to 1.0 V, so that device stayed on and kept its channel charge. The plates therefore kept a 51 mV difference that the DAC step did not make, and every later decision of that conversion saw it. The larger the previous input, the larger the charge that stays behind, so the error grows with the code and can reverse the order of two codes.

## Fix

COMMON is reset to VDD while CLK is low, by a pfet of its own. Both input devices are then off at every reset whatever the previous input, their channel charge returns to the plates, and the DAC unit after a full-scale strobe equals the one after a strobe with no input (25.15 mV both, `signoff sim signoff/sylmac.toml lsb --corner tt` at commit d577cb0). The reset costs COMMON's charge at every strobe, which is why the first cut had left COMMON floating (see the note Tail capacitor filled before the drains fall and Comparator, Energy).
