# Mismatch draws of a deck run by hand

## What was seen

The comparator_offset deck of the model bench gave an offset sigma of 2.79 mV over its 24 comparators at tt inside `signoff sim signoff/sylmac.toml model --corner tt`. The same deck, with the same header, netlist and seed, run by hand with `ngspice -b` from another folder gave 5.74 mV, and 5.9 and 5.1 mV with seeds 2 and 3. Trial patches of the comparator judged from those hand runs looked far worse or better than they were.

## Cause

signoff starts ngspice with a start-up file of its own (through SPICE_USERINIT_DIR) that sets `ngbehavior=hsa` among other options. The kit's mismatch expressions are evaluated differently without it, so a hand run draws other values. Every deck that the model bench writes runs under signoff's environment and inherits the file.

## Fix

A deck from a bench folder is run by hand only with the same start-up lines (set num_threads=1, ng_nomodcheck, norefvalue, numdgt=10 and ngbehavior=hsa) in a folder named by SPICE_USERINIT_DIR. With them the hand run gave 2.794 mV, equal to the bench, and the trial of the comparator_pair_width fault gave 6.8 mV.
