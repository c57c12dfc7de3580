# Model

The model in sylmac/model.py computes the bitline pair of the column after one evaluation window and converts the sampled difference as the SAR does. Every parameter comes from short block runs on the same netlists at the same corner, so you can run it at any corner where the block runs have been made. The comparison with the extracted column in the model bench fits nothing to the sweep that it is compared with.

## Equations

Each line k (BL or BLB) starts at VDD plus the kick that the precharge release gives it, and is discharged for the window T = 20 ns by its matching active cells:

    C(V) dV/dt = -n(k) I(k, V) (1 - a(VWL) dVWL(n) + a(VDD) dVDD)

C(V) is the 2 x 2 capacitance matrix of the pair, each line's own capacitance against its voltage plus the coupling between BL and BLB. n(k) is the number of active cells that discharge line k (weight +1 for BL, -1 for BLB), I(k, V) the read current of one cell against its line voltage with the wordline at VWL, a(VWL) and a(VDD) the relative sensitivities of that current, and dVWL(n) the droop of VWL with n active rows. When the wordlines fall, each active cell takes a charge Q(match) from its matching line and Q(other) from the other line, both against the line's voltage at that moment, so the lines end at

    V(end) = V(T) - C^-1 (n(k) Q(match, k) + n(other) Q(other, k))

The sampled difference is g(s) (V(BLB) - V(BL)) + V(s0), where g(s) and V(s0) compare the held top plates with the lines. The converter adds a quarter DAC unit before the sign decision and then switches the higher side's group down after each decision (7.5, 4, 2 and 1 units on TOPP and 8.5, 4, 2 and 1 on TOPN), which puts the code thresholds at k - 0.75 units for every code k other than 0 and at -0.25 units for the sign. The comparator adds its offset to every decision and its noise to each one separately, and the sample carries kT/C from both lines at the precharge release and from both top plates when SAMPLE opens.

## Parameters and their block runs

The model bench (`python3 -m sylmac.model_bench`, bench model in signoff/sylmac.toml) writes the decks of benches/model/ with the corner's models and netlists that signoff supplies, runs them in its own folder and writes parameters.json there. Its decks are:

| Deck | What it runs | Parameters |
|---|---|---|
| cell_iv | One cell of the extracted column with weight +1 on BL and one with -1 on BLB, wordline at VWL from a DC source, line swept from 1.0 V to VDD; again with VWL 10 mV higher and with VDD 50 mV higher | I(k, V), a(VWL), a(VDD) |
| line_cap | The whole analog path with no active row: 10 uA drawn from both lines for 20 ns after the release, then from BL alone, then 1 uA from TOPP after SAMPLE opens; the 4-unit DAC group steps in each run | C(V) of each line, coupling, kick, g(s), V(s0), DAC unit, top-plate capacitance |
| edge | The whole path with both lines held at VDD - 0.05 V and VDD - 0.4 V and one active row of each weight; then sixteen active rows | Q(match) and Q(other) of each line at both levels, beyond the matching cell's window current; dVWL(16) |
| cell_spread | 64 schematic cells with mismatch, the block bench of the same name | cell current sigma |
| comparator_offset | 24 comparators with mismatch under one slow differential ramp at VDD - 0.12 V common mode, each strobed every 20 ns | offset sigma (and mean) |
| comparator_noise | The block bench of the same name, .noise weighted by the comparator's integration time | comparator noise (an estimate) |

The line sweep (sweep deck) then runs the same analog path over the 33 dot products, with the weights set by initial conditions, and takes V(BLB) - V(BL) at 59 ns, after the wordlines have fallen and before SAMPLE opens. Even s uses all sixteen rows with (16 + s) / 2 of them at +1, and odd s fifteen rows, as in the dotproduct bench. The bench prints bitline_error_lsb, the largest difference between model and transistors in typical LSB, and the model's sign margin, gain error, cell spread, comparator offset and kT/C. It writes the model and the transistors side by side in model.json.

## Model against the extracted column

FIGURES_TT

## Corners, histograms and sign errors

`make model-report` runs the model bench at each of the five corners, one after the other, and then `python3 -m sylmac.model_report` over their parameter files. For each corner it converts 2000 seeded random patterns (each weight +1 or -1 and each input 0 or 1 with equal odds), each on its own mismatch draw of sixteen cell currents and one comparator offset, with kT/C and comparator noise drawn per conversion and per decision. It then converts s = +1 and s = -1 from one active row on 2000 more draws each. The results go to build/model/report.json, which the figure script reads.

FIGURES_CORNERS

## What the model leaves out

- The comparator offset is measured with ideal sources on its inputs. In the whole circuit the inputs are the held top plates, which take kickback, and with one active row the common mode lies nearer VDD than the 0.12 V below it used here. The sign_mismatch bench on transistors lost one sample in sixteen at fs and ss, more than the model's rates suggest, so read those rates as a lower bound.
- Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise comes from .noise on the evaluating pair and kT/C from the capacitances of the block runs. The cells' own current noise during evaluation is not included.
- The model starts every conversion from precharged lines and top plates at VDD. The history of earlier conversions and writes, which moves a sampled difference by up to 2.5 mV (Ripple shift measured against a conversion with another history), is not modelled.
- Ripple enters only through the cell current's sensitivity to VDD. Ripple during precharge moves both lines together and is not modelled.
