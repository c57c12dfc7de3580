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
| comparator_offset | The comparator's offset run (30 comparators with mismatch, each on its own capacitor pair, at VDD and VDD - 0.16 V after a strobe of +-160 mV) | offset mean and sigma and history error at the sign decision and at the last decision |
| comparator_noise | The block bench of the same name, .noise weighted by the comparator's integration time | comparator noise (an estimate) |

The line sweep (sweep deck) then runs the same analog path over the 33 dot products, with the weights set by initial conditions, and takes V(BLB) - V(BL) at 59 ns, after the wordlines have fallen and before SAMPLE opens. Even s uses all sixteen rows with (16 + s) / 2 of them at +1, and odd s fifteen rows, as in the dotproduct bench. The bench prints bitline_error_lsb, the largest difference between model and transistors in typical LSB, and the model's sign margin, gain error, cell spread, comparator offset and kT/C. The sign margin is the worse of s = -1 against the sign threshold and s = +1 against the threshold of code 1, each with one active row, less the comparator's mean and history error at that decision's common mode, over the random sigma of the comparator's offset and noise, the cell spread and kT/C (sign_margin_sigma). Its row asks for 5 at ss and fs. It writes the model and the transistors side by side in model.json.

## Model against the extracted column

At tt the model bench gives bitline_error_lsb = 0.111 LSB against the specification's 0.5 LSB. The largest difference is at s = -16, where the model gives -368.6 mV and the extracted column -366.0 mV, and every value from s = -13 to +14 agrees within 0.07 LSB. The model gives the larger magnitude at both ends, so the column compresses its largest values slightly more than the model does. At s = 0 both read about -1.4 mV, because the block run finds BL 0.6 % heavier than BLB (534.9 against 531.7 fF), which the model carries as it is. These figures come from `make model-report` at commit 1fa52b2 (model bench at each corner, extracted column), and the model bench in the CI run of commit a6aae76 gave the same figures at tt and ss.

The parameters at tt, from the same runs (VREF 0.418 V and the earlier offset deck), are:

| Parameter | Value at tt | Deck |
|---|---|---|
| Cell read current at VWL = 0.85 V, line at 1.7 V | 0.401 uA, 0.3 % lower with the line at 1.45 V | cell_iv |
| Current sensitivity to VWL and to VDD | 6.1 /V and 0.019 /V | cell_iv |
| Line capacitance at VDD, BL and BLB | 534.9 and 531.7 fF, 0.7 % more 350 mV lower | line_cap |
| Coupling between BL and BLB | 1.7 fF | line_cap |
| Kick of the precharge release | +4.9 mV on each line | line_cap |
| Charge taken as the wordline falls, matching and other line | 4.90 and 0.34 fC per active cell | edge |
| VWL droop over the window with sixteen rows | 0.09 mV | edge |
| Sampled over line difference | 1.0025 | line_cap |
| DAC unit at VREF = 0.418 V | 22.76 mV | line_cap |
| Held top plate | 508 fF | line_cap |
| Cell current sigma | 1.70 % | cell_spread |
| Comparator offset sigma | 2.91 mV over 24 comparators | comparator_offset |
| Comparator noise, estimate | 0.21 mV rms | comparator_noise |
| Differential kT/C, estimate | 0.18 mV rms | from C(V) and the top plate |

The edge term is 4.56 fC per count on the difference, 8.5 mV of the 22.9 mV that each count moves, so a model of current, window and capacitance alone would miss about a third of the signal.

## Corners, histograms and sign errors

`make model-report` runs the model bench at each of the five corners, one after the other, and then `python3 -m sylmac.model_report` over their parameter files. For each corner it converts 2000 seeded random patterns (each weight +1 or -1 and each input 0 or 1 with equal odds), each on its own mismatch draw of sixteen cell currents and one comparator offset, with kT/C and comparator noise drawn per conversion and per decision. It then converts s = +1 and s = -1 from one active row on 2000 more draws each. The results go to build/model/report.json, which the figure script reads.

The figures below come from `make model-report` at commit 1fa52b2. The agreement column is the model bench's bitline_error_lsb at that corner, which the specification holds only at tt. The gain error compares the model's full-scale step per count with the corner's own DAC unit, with VREF held at its typical value.

| Corner | Agreement (LSB) | Gain error | Codes exact | Codes within one | Sign errors at +1 and -1 | Sign margin | Offset sigma | Cell sigma | kT/C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.111 | +1.0 % | 97.5 % | 100 % | 0 and 0 | 6.1 sigma | 2.91 mV | 1.70 % | 0.18 mV |
| ss | 0.477 | -31.7 % | 47.9 % | 90.2 % | 0 and 0.05 % | 3.9 sigma | 2.70 mV | 2.18 % | 0.15 mV |
| ff | 0.194 | +43.4 % | 26.1 % | 75.5 % | 0 and 0 | 7.8 sigma | 3.45 mV | 1.43 % | 0.21 mV |
| sf | 0.051 | +25.6 % | 44.4 % | 95.8 % | 0 and 0 | 7.4 sigma | 3.17 mV | 1.34 % | 0.19 mV |
| fs | 0.204 | -26.9 % | 51.4 % | 94.2 % | 0 and 0 | 4.4 sigma | 2.53 mV | 2.42 % | 0.16 mV |

The code-error histograms over the 2000 patterns are:

| Corner | -4 | -3 | -2 | -1 | 0 | +1 | +2 | +3 | +4 |
|---|---|---|---|---|---|---|---|---|---|
| tt | | | | 14 | 1951 | 35 | | | |
| ss | | 1 | 41 | 385 | 958 | 462 | 146 | 7 | |
| ff | 2 | 27 | 162 | 453 | 523 | 535 | 249 | 46 | 3 |
| sf | | | 19 | 360 | 887 | 668 | 66 | | |
| fs | | | 20 | 342 | 1027 | 514 | 95 | 2 | |

Away from tt the code error is set by the untrimmed gain, which follows the cell current over the corners. A gain below 1 pulls both ends of the code range toward zero, so positive s reads low and negative s reads high, and the errors spread to both sides of zero. At tt the few errors of one code come from mismatch and noise near the thresholds.

Note that the whole-circuit conversions at tt read s = +7 to +14 one code high at VREF = 0.418 V, and s = -16 to -5 one code high at the present 0.448 V, which the model does not reproduce. The model's bitline difference agrees with the column, and the extra code comes from the DAC step that a strobed comparator leaves and from the comparator's history (DAC step after a comparator strobe).

## What the model leaves out

- The tables above were made with the earlier offset deck, 24 comparators under a ramp of ideal sources at VDD - 0.12 V, before the offset run and before the sign margin took s = +1 against the threshold of code 1. With the offset run the model bench gives an offset sigma of 3.58 to 4.08 mV at the sign decision and 2.25 to 2.49 mV at the last one (tt, ss and fs, Comparator), and sign margins of 2.29 sigma at ss and 2.70 at fs by the present rule. `make model-report` was not rerun, so its rates still rest on the earlier deck and read as a lower bound.
- The offset run switches both bottom plates of every comparator alike, so an error that depends on the DAC's state, such as the kick at the start of a strobe, is not in it.
- Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise comes from .noise on the evaluating pair and kT/C from the capacitances of the block runs. The cells' own current noise during evaluation is not included.
- The model starts every conversion from precharged lines and top plates at VDD. The history of earlier conversions and writes, which moves a sampled difference by up to 2.5 mV (Ripple shift measured against a conversion with another history), is not modelled.
- Ripple enters only through the cell current's sensitivity to VDD. Ripple during precharge moves both lines together and is not modelled.
