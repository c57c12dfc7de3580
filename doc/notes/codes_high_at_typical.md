# Codes one high at typical for s = +7 to +14

## What was seen

The dotproduct sweep on the extracted column at tt (`signoff sim signoff/sylmac.toml dotproduct --corner tt`) reads every negative s and s = 0 to +6 exactly, and s = +7 to +14 one code high. code_error is 1, which meets the specification's limit of one code. With the earlier half-unit offset the same sweep read every value exactly.

## Cause

The codes fit a conversion gain of 1.036 to 1.042 DAC units per count at tt. With the three-quarter offset that the later decisions now see, s = +7 reads 8 once the gain passes 1 + 0.25/7. The half-unit offset hid the same gain, because it tolerates up to 1 + 0.5/14.

The gain is not in the bitlines. The model bench's line sweep on the extracted column gives 22.94 mV per count at full scale (s = -16 to +16), 0.8 % above the typed LSB, and the model agrees with it within 0.11 LSB. A run of the dotproduct deck at tt with the top plates, the lines and the sampling switch saved (a copy of benches/dotproduct.sp with a longer save list, `signoff sim signoff/sylmac.toml dotproduct --corner tt`, schematic blocks with the extracted column) shows the whole conversion's bitline difference about 2 % smaller than the line sweep and 2.7 mV higher at s = 0 (s = +7 samples 156.1 mV and s = +16 357.3 mV on the top plates). The sampled value of s = +7 therefore lies below the threshold of code 8 (165 mV).

The extra code comes from the comparator. After the sign decision the 7.5-unit group on TOPP switches down, and 0.5 ns before the bit-3 strobe of s = +7 the top plates hold -5.5 mV. The comparator still decides that TOPP is higher, and the top plates jump by +7 mV during that strobe. At s = +6 the plates hold -26.8 mV and the decision goes the other way. At this decision the top plates sit at 1.52 V common mode, about 160 mV below the sign decision, so the comparator decides with a systematic offset of more than 5.5 mV there, in the direction that raises the code. The comparator bench measures its offset with ideal sources at VDD - 0.12 V and does not see this.

## Fix

The gain came mostly from the DAC step that a strobed comparator leaves, not from a static offset. The lsb bench now strobes the comparator as a conversion does and gives a DAC unit 7 % below the old one, so VREF was typed anew as 0.448 V (see the note DAC step after a comparator strobe). With it, s = +7 to +14 read exactly at tt, and s = -16 to -5 read one high, because the StrongARM's history differs after a negative sign decision. The code-error row holds with one code to spare. The double-tail comparators tried as its successor (Comparator, Attempts) had no such history but read s = 0 as -1 from the kick at the start of each strobe, so the StrongARM stays.
