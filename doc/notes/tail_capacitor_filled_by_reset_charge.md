# Tail capacitor filled before the drains fall

## What was seen

The first double-tail trial had a 6 x 6 um tail capacitor (about 80 fF). At tt it decided a 2.3 mV input in 3.9 ns, but at fs (1.62 V, -40 C) XP and XN fell by only 0.36 V at the VDD common mode and 0.14 V at VDD - 0.16 V, and the latch never fired. A weaker tail switch (0.42 um wide, 0.5 to 2 um long) made it worse, with no drop at all. At the start of every strobe XP and XN first rose 0.5 to 0.67 V above VDD before falling.

## Cause

Two charges reach the tail capacitor before the drains discharge. COMMON is reset to VDD, and its capacitance (the pair's source junctions and overlaps, several tens of fF for a 30 um2 pair) is dumped into the capacitor when CLK rises. The pair's channel then forms, and part of its charge is drawn from the drains, which lifts them above VDD. With a slow nfet the pair stops at VCM - Vt of about 0.7 V, which 80 fF reaches on these charges alone. A weak tail switch lets COMMON's charge fill the capacitor first, which leaves nothing for the drains.

## Fix

The tail capacitor is 8.5 x 8.5 um (about 150 fF) and the tail switch is 1/0.15. The drains then fall by 0.82 to 1.01 V at every corner at the VDD and VDD - 0.16 V common modes, by 0.89 V at ss with a 1.2 V common mode and by 0.72 V at fs with 1.25 V. At fs the first stage still fails below about 1.2 V. The larger capacitor costs charge (see the comparator write-up, Energy).
