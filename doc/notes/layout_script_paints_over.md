# Wordline array layout painted over its previous run

## What was seen

With the planted fault rail_well_on_vwlr applied to a copy of the project, the wordline array no longer matched its schematic in LVS. netgen found VDD and VWLR as one net, and the extracted VDD-side rail switch had its source, drain and well on that net. The unpatched layout matched and was clean in DRC, and Magic's DRC of the patched copy reported a diffusion spacing error (diff/tap.3) at a well tap that the patched script does not draw.

## Cause

layout/wl_array.tcl opens its cells with `load`. The column script empties build/layout before it runs, but the array script runs after it and does not. When wl_array.mag was left from an earlier run, `load` read it and the script painted on top, so the patched copy held the well tap of both runs: one strapped to VDD and one to VWLR, joined through the switch's n-well. Every geometry change made while drawing was only ever added to the old one, so a shape that a later version moves or removes stays in the cell.

## Fix

The script deletes wl_driver.mag and wl_array.mag before it loads them, so each run draws from empty cells. After the change the unpatched array was redrawn and checked again (Magic DRC clean, LVS match), and the patched copy matched its patched schematic with the switch's well on VWLR.
