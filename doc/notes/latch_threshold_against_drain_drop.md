# Latch input threshold against the first stage's drop

## What was seen

With standard pfets (1/0.15 and 2/0.5) at the latch inputs the latch fired late or never. At tt a 2/0.5 pfet showed a threshold of 0.95 V, while XP fell by only 0.70 V. A 2/0.15 standard pfet decided at tt in 2.5 ns, but took 6.2 ns at fs and never decided at ss at the VDD common mode.

## Cause

The pair stops conducting when COMMON reaches VCM - Vt, and a drain can't fall below COMMON. At the VDD common mode the drop of XP and XN is therefore at most the pair's threshold with body effect, about 0.7 V at tt and 0.8 V at ss. The standard pfet's threshold is 0.61 V (tt) to 0.87 V (ss) at L = 0.15 and 0.91 to 1.08 V at L = 0.5, so it needs nearly all or more than all of that drop.

## Fix

The latch inputs MP6 and MP7 are pfet_01v8_lvt (2/0.5), whose threshold is 0.37 V at tt and 0.62 V at ss. Note that this also caps the first stage's gain at the latch's trigger point, which is why the latch's own mismatch still reaches the input (see the comparator write-up, offset).
