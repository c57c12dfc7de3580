# sign_mismatch, attempt 3: 0.15 unit before the sign, 0.65 after

Design: the offset plate and its twin on TOPP shrunk from 1.7 um to 1.3 um (0.149 unit in the cdac bench at tt), with the 7.5 and 8.5-unit bit-3 groups kept. s = -1 then lies (g - 0.15) LSB from the sign threshold and s = +1 (g - 0.35) LSB from its last threshold.

Run: the sign_mismatch bench at fs and at ss with 16 fixed-seed samples each, present cell, extracted column (`signoff sim signoff/sylmac.toml sign_mismatch --corner CORNER --samples 16 -j 8`).

Result: sample 14 still reads s = -1 as 0 at both corners, with at least 11.7 mV (fs) and 11.07 mV (ss) at the sign decision. The smallest input of s = +1 fell to 5.87 mV (ss). Missed, and the design was returned to attempt 2.

Conclusion of the three attempts: the comparator offset of that sample at the sign decision exceeds 12 mV at fs, more than three times the 3.43 mV sigma measured at tt. Moving the offset split cannot cover it without giving the margin of s = +1 away. The way left open is a comparator whose offset is set by its input pair, for example a double-tail latch, whose 20/1 pair alone gives about 1.1 mV.
