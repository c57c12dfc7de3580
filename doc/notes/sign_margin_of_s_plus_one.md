# Sign margin of s = +1 taken at the wrong threshold

## What was seen

The model's sign margin gave 6.1 sigma at tt and 3.9 at ss, while the transistor samples of sign_mismatch put s = +1 only 8 to 9 mV from its threshold at ss, about 2.5 times the comparator's offset sigma.

## Cause

The model measured s = +1 against the sign threshold, a quarter unit below zero. s = +1 is lost at the last decision instead, where code 1 needs the sampled difference above one unit less the three-quarter offset of the later decisions, so the model placed it half a unit too far from its threshold.

## Fix

The model takes s = -1 against the sign threshold and s = +1 against the threshold of code 1, each with the comparator's offset, mean and history error at that decision's common mode from the offset run. A test with a gain of one puts both 0.75 unit from their thresholds and fails on the old threshold. The margin is now 2.17 sigma at ss and 2.66 at fs by the rule of five sigma (CI run of commit bbd96e9), so model_sign_margin is pending.
