# Model

The model in sylmac/model.py computes the bitline pair of the column after one evaluation window and converts the sampled difference as the SAR does. Every parameter comes from short block runs on the same netlists at the same corner, so you can run it at any corner where the block runs have been made. The comparison with the extracted column in the model bench fits nothing to the sweep that it is compared with.

## Equations

Each line k (BL or BLB) starts at VDD plus the kick that the precharge release gives it, and is discharged for the window T = 20 ns by its matching active cells:

    C(V) dV/dt = -n(k) I(k, V) (1 - a(VWL) dVWL(n) + a(VDD) dVDD)

C(V) is the 2 x 2 capacitance matrix of the pair, each line's own capacitance against its voltage plus the coupling between BL and BLB. n(k) is the number of active cells that discharge line k (weight +1 for BL, -1 for BLB), I(k, V) the read current of one cell against its line voltage with the wordline at VWL, a(VWL) and a(VDD) the relative sensitivities of that current, and dVWL(n) the droop of VWL with n active rows. When the wordlines fall, each active cell takes a charge Q(match) from its matching line and Q(other) from the other line, both against the line's voltage at that moment, so the lines end at

    V(end) = V(T) - C^-1 (n(k) Q(match, k) + n(other) Q(other, k))

The sampled difference is g(s) (V(BLB) - V(BL)) + V(s0), where g(s) and V(s0) compare the held top plates with the lines. The converter adds a quarter DAC unit before the sign decision and then switches the higher side's group down after each decision (7.5, 4, 2 and 1 units on TOPP and 8.5, 4, 2 and 1 on TOPN), which puts the code thresholds at k - 0.75 units for every code k other than 0 and at -0.25 units for the sign. The comparator adds its offset to every decision and its noise to each one separately, and the sample carries kT/C from both lines at the precharge release and from both top plates when SAMPLE opens.

Each die also has its own DAC plate errors. Every switched plate is a cap_mim_m3_1 instance, and its error is drawn from the kit's MIM mismatch, 2.8 % of the instance's capacitance over the square root of its area in um2 (dac_mismatch_units and draw_plates in sylmac/model.py). The offset plate and each group then move the difference by their nominal units plus the summed error of their instances.

## Parameters and their block runs

The model bench (`python3 -m sylmac.model_bench`, bench model in signoff/sylmac.toml) writes the decks of benches/model/ with the corner's models and netlists that signoff supplies, runs them in its own folder and writes parameters.json there. Its decks are:

| Deck | What it runs | Parameters |
|---|---|---|
| cell_iv | One cell of the extracted column with weight +1 on BL and one with -1 on BLB, wordline at VWL from a DC source, line swept from 1.0 V to VDD; again with VWL 10 mV higher and with VDD 50 mV higher | I(k, V), a(VWL), a(VDD) |
| line_cap | The whole analog path with no active row: 10 uA drawn from both lines for 20 ns after the release, then from BL alone, then 1 uA from TOPP after SAMPLE opens; the 4-unit DAC group steps in each run | C(V) of each line, coupling, kick, g(s), V(s0), DAC unit, top-plate capacitance |
| edge | The whole path with both lines held at VDD - 0.05 V and VDD - 0.4 V and one active row of each weight; then sixteen active rows | Q(match) and Q(other) of each line at both levels, beyond the matching cell's window current; dVWL(16) |
| cell_spread | 64 schematic cells with mismatch, the block bench of the same name | cell current sigma |
| comparator_offset | The comparator's offset run (30 comparators with mismatch, each on its own capacitor pair with its bottom plates placed as the DAC's are, at VDD and VDD - 0.16 V after a strobe of +-160 mV, reltol 1e-4) | offset mean and sigma and history error at the sign decision and at the last decision |
| comparator_noise | The block bench of the same name, .noise weighted by the comparator's integration time | comparator noise (an estimate) |

The line sweep (sweep deck) then runs the same analog path over the 33 dot products, with the weights set by initial conditions, and takes V(BLB) - V(BL) at 59 ns, after the wordlines have fallen and before SAMPLE opens. Even s uses all sixteen rows with (16 + s) / 2 of them at +1, and odd s fifteen rows, as in the dotproduct bench. The bench prints bitline_error_lsb, the largest difference between model and transistors in typical LSB, and the model's sign margin, gain error, cell spread, comparator offset and kT/C. The sign margin is the worse of s = -1 against the sign threshold and s = +1 against the threshold of code 1, each with one active row, less the comparator's mean and history error at that decision's common mode, over the random sigma of the comparator's offset and noise, the cell spread, kT/C and the mismatch of the DAC plates switched before that decision (sign_margin_sigma). For s = -1 that is the offset plate alone (SWITCHED_AT_SIGN), and for s = +1 also the P bit-3 group and the N groups of bits 2 to 0, as the SAR leaves them before the last decision (SWITCHED_AT_LAST). Its row asks for 5 at ss and fs. It writes the model and the transistors side by side in model.json.

## Model against the extracted column

At tt the model bench gives bitline_error_lsb = 0.116 LSB against the specification's 0.5 LSB. The largest differences are at the ends of the range, +0.116 LSB at s = +16, where the model gives 362.27 mV and the extracted column 359.64 mV, and -0.115 LSB at s = -16. Every value from s = -12 to +12 agrees within 0.06 LSB. The model gives the larger magnitude at both ends, so the column compresses its largest values slightly more than the model does. At s = 0 both read within 0.1 mV of zero, and the block run finds BL and BLB 0.1 % apart (543.5 and 544.1 fF). These figures come from the model bench in the CI run of commit b3e1bde (extracted column and wordline array), and `make model-report` at commit fb1ed5a gave the same parameter files at tt, ss and fs.

The parameters at tt, from the same run (VREF 0.421 V), are:

| Parameter | Value at tt | Deck |
|---|---|---|
| Cell read current at VWL = 0.85 V, line at 1.7 V | 0.401 uA, 0.3 % lower with the line at 1.45 V | cell_iv |
| Current sensitivity to VWL and to VDD | 6.1 /V and 0.019 /V | cell_iv |
| Line capacitance at VDD, BL and BLB | 543.5 and 544.1 fF, 0.8 and 0.7 % more 350 mV lower | line_cap |
| Coupling between BL and BLB | 0.04 fF | line_cap |
| Kick of the precharge release | +4.8 mV on BL and +4.7 mV on BLB | line_cap |
| Charge taken as the wordline falls, matching and other line | 4.91 and 0.34 fC per active cell | edge |
| VWL droop over the window with sixteen rows | 0.09 mV | edge |
| Sampled over line difference | 1.0025 | line_cap |
| DAC unit at VREF = 0.421 V | 22.48 mV | line_cap |
| Held top plate | 519 fF | line_cap |
| Cell current sigma | 1.70 % | cell_spread |
| Comparator offset sigma, sign and last decision | 1.23 and 1.20 mV over 30 comparators | comparator_offset |
| Comparator offset mean and history error, sign decision | +0.11 and -0.34 mV | comparator_offset |
| Comparator offset mean and history error, last decision | +0.10 and +0.37 mV | comparator_offset |
| Comparator noise, estimate | 0.17 mV rms | comparator_noise |
| Differential kT/C, estimate | 0.18 mV rms | from C(V) and the top plate |

The edge term is 4.57 fC per count on the difference, 8.4 mV of the 22.5 mV that each count moves, so a model of current, window and capacitance alone would miss about a third of the signal.

## Corners, histograms and sign errors

`make model-report` runs the model bench at each of the five corners, one after the other, and then `python3 -m sylmac.model_report` over their parameter files. For each corner it converts 2000 seeded random patterns (each weight +1 or -1 and each input 0 or 1 with equal odds), each on its own mismatch draw of sixteen cell currents, one comparator offset and the DAC's plate errors, with kT/C and comparator noise drawn per conversion and per decision. It then converts s = +1 and s = -1 from one active row on 2000 more draws each. The results go to build/model/report.json, which the figure script reads.

The figures below come from `make model-report` at commit fb1ed5a, whose circuit is that of the CI run. The agreement column is the model bench's bitline_error_lsb at that corner, which the specification holds only at tt. The gain error compares the model's full-scale step per count with the corner's own DAC unit, with VREF held at its typical value.

| Corner | Agreement (LSB) | Gain error | Codes exact | Codes within one | Sign errors at +1 and -1 | Offset sigma, sign and last decision | Noise | Cell sigma | kT/C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.116 | +1.0 % | 99.95 % | 100 % | 0 and 0 | 1.23 and 1.20 mV | 0.17 mV | 1.70 % | 0.18 mV |
| ss | 0.487 | -31.7 % | 49.2 % | 88.9 % | 0 and 0 | 1.13 and 1.08 mV | 0.13 mV | 2.18 % | 0.15 mV |
| ff | 0.157 | +43.4 % | 26.7 % | 74.2 % | 0 and 0 | 1.52 and 1.53 mV | 0.21 mV | 1.43 % | 0.21 mV |
| sf | 0.067 | +25.5 % | 45.8 % | 94.2 % | 0 and 0 | 1.43 and 1.31 mV | 0.21 mV | 1.34 % | 0.19 mV |
| fs | 0.217 | -26.9 % | 51.5 % | 93.4 % | 0 and 0 | 1.13 and 1.12 mV | 0.12 mV | 2.42 % | 0.16 mV |

The sign margin is 11.7 sigma at tt, 7.42 at ss and 7.74 at fs (model bench, CI run of commit b3e1bde), against the row's 5 at ss and fs. `make model-report` keeps only the parameter files of its model bench runs, so the margins at ff and sf were not recorded. No die of the 2000 per value read s = +1 or s = -1 with the wrong sign at any corner.

The code-error histograms over the 2000 patterns are:

| Corner | -5 | -4 | -3 | -2 | -1 | 0 | +1 | +2 | +3 | +4 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | | | | | | 1999 | 1 | | | |
| ss | | | 2 | 53 | 322 | 984 | 472 | 155 | 11 | 1 |
| ff | 1 | 5 | 26 | 152 | 444 | 534 | 505 | 266 | 62 | 5 |
| sf | | | 1 | 23 | 317 | 915 | 651 | 89 | 4 | |
| fs | | | 1 | 23 | 308 | 1029 | 530 | 103 | 6 | |

Away from tt the code error is set by the untrimmed gain, which follows the cell current over the corners. A gain below 1 pulls both ends of the code range toward zero, so positive s reads low and negative s reads high, and the errors spread to both sides of zero. At tt a single pattern of the 2000 reads one code high, from mismatch and noise near a threshold.

Note that the whole-circuit conversion at tt reads thirteen values one code high (dotproduct, CI run of commit b3e1bde, see SYLMAC datasheet, Using SYLMAC), which the model does not reproduce. The model's bitline difference agrees with the column's within 0.116 LSB, so the difference lies in the conversion. The model leaves out the comparator's kick through the DAC state, and the dotproduct bench runs at reltol 1e-3, at which a code near a threshold can differ by one from a run at 1e-4 (note Floating top plates at the default tolerance).

## What the model leaves out

- The comparator's offset, mean and history error come from the offset run, which places the bottom plates as the DAC does at the sign decision and at the last decision. The trip-point shifts that the real DAC's state gives the comparator in a conversion, largest after the bit-3 step, are not in the model (Comparator, Kick through the DAC state).
- The DAC plate errors are drawn from the kit's mismatch figure for cap_mim_m3_1, with each instance's area and perimeter terms, and not from a transistor-level run.
- Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise comes from .noise on the first stage, frozen where integration starts, and kT/C from the capacitances of the block runs. The cells' own current noise during evaluation is not included.
- The model starts every conversion from precharged lines and top plates at VDD. The history of earlier conversions and writes, which moves a sampled difference by up to 2.5 mV (Ripple shift measured against a conversion with another history), is not modelled.
- Ripple enters only through the cell current's sensitivity to VDD. Ripple during precharge moves both lines together and is not modelled.
