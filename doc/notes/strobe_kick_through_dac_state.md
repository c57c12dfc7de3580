# Offset in the conversion from the kick at the start of a strobe

## What was seen

With the double-tail comparator, the dotproduct sweep at tt (`signoff sim signoff/sylmac.toml dotproduct --corner tt`, commit eeaaaf3, schematic blocks with the extracted column) gave code_error 1 with twelve codes one off, among them s = 0 read as -1. A copy of the deck that also saved the top plates and the comparator's inner nodes showed the sign decision of s = 0 going to N with +6.8 mV on the plates, and the last decision of s = +12 going to P with -6.5 mV. The comparator's own offset run gives a mean within 0.3 mV.

## Cause

When CLK rises, MN3 connects COMMON to the empty tail capacitor, COMMON dives, and the pair's channel forms within about 0.3 ns. The charge comes from the top plates, which drop by 80 to 100 mV together. The top plates are held by the DAC capacitors, whose bottom plates sit on VREF or on VSS through the DAC switches, and the two sides have different groups on VREF after the first decision. Over those 0.3 ns the two plates don't move alike, and the difference jumps by up to 18 mV (+13 mV on the last decision of s = +12, -46 mV on the second decision of s = 0 with 196 mV on the plates) before it recovers over the next nanosecond. The first stage integrates during that time, so the decision carries an error that depends on the DAC state. In the offset run both bottom plates of every comparator have equal switches, so it doesn't show this.

## Fix

None yet. The kick must be made slower than the DAC's bottom-plate settling or smaller, and the offset run should switch its bottom plates as unequally as the DAC does, so that it shows the error. A weaker tail switch alone does not remove it: with MN3 at 0.42/0.3 (an uncommitted trial on top of commit 7e1ad6f) the same sweep again gave code_error 1, with s = 0 still read as -1 and thirteen other codes one off, and that switch also fails at ss with a 1.2 V common mode. The same trial read s = +1 as 0 in sample 5 and s = -1 as 0 in sample 6 of 30 in sign_mismatch at fs. It may also add to the sign errors under mismatch at fs, which were not examined this way.
