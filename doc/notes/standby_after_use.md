# Standby current after use

## What was seen

The first cut of the standby bench with the synthesized sar_control set the weights by .ic, reset the sequencer, ran three idle cycles and stopped the clock. It read 0.36 uA at ff (VDD 0.30 uA), where the whole-circuit bench that writes the weights through d_cosim had read 1.62 uA in a similar window after the clock stop. Its stored weights were all correct.

## Cause

Every cell's load gates are biased by a divider whose foot is gated by the wordline. A wordline pulls the load gate low, and once it has fallen the gate returns to its hold level slowly, so that for microseconds the loads draw about 80 nA more per cell. With the weights set by .ic and no wordline ever raised, the operating point starts every cell at its hold level, and the bench sees none of that tail. Sixteen writes through the synthesized logic bring the tail back (1.69 uA), but they cost about 8 of the run's 10 CPU-minutes.

## Fix

The standby program runs one conversion with all sixteen inputs active before the idle cycles, so every cell's wordline has just fallen when the clock stops. The bench reads 1.77 uA at ff in about 4 CPU-minutes, slightly above the run with sixteen writes, because all the tails start together just before the stop. A bench that sets the state of an analog cell by .ic must still drive the cell through the activity that precedes the state being measured.
