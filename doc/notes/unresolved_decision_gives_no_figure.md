# An unresolved decision gave no figure to fail

## What was seen

With the planted fault comparator_tail_starved, the latency bench at ss, 85 C found 1 of 35 decisions unresolved, and its measurement exited with an error. signoff's faults check reported that no item of conversion_time went from pass to fail, because a run with no figure is an error rather than a failed row (CI run of commit 0055c50).

## Cause

The measurement refused to print any figure once a decision was unresolved, so the row that the fault aimed at had nothing to compare.

## Fix

The latency bench prints the count of unresolved decisions as the figure unresolved, held at 0 by the project row latency_resolved, and prints conversion_ns only when the count is 0. The fault is aimed at latency_resolved, which goes from 0 to 1 with it.
