# VWL in a .control block is the node, not the parameter

## What was seen

The first cut of the column disturb deck divided each wordline level by `vwl` inside its .control block. Every run printed the lowest line against VWL as a vector of 1153 values, one for each time point, and the per-row assignments failed with "Data for an index vector must fit exactly".

## Cause

In .control, `vwl` is the voltage vector of the node VWL, not the deck parameter of the same name, so the expression became a waveform.

## Fix

The deck measures the VWL source (node VWL_SRC) when precharge releases and uses that scalar. The wordline levels are therefore fractions of the source level, which also counts any droop of the VWL pin against them.
