# Analog power

The analog power of SYLMAC is what the VDD, VWL and VREF pins deliver while the column converts back to back at 5 MS/s. The logic supply VDDL is left out. The specification's limit is 50 uW at the typical corner, and the power bench holds the column to it with the input pattern that draws most, because a user cannot choose the data.

Most of the power goes where the selected rows are. Each active input raises a wordline, which takes charge from VWL, and each selected cell then draws from VDD through the divider that biases its loads. The divider foot is a long nfet on the wordline. At VWL it sinks only 0.7 uA, so the load gate stays near 0.6 V and the load on the stored-low node stays weak. The rest of the VDD charge recharges the bitlines and the top plates during precharge and feeds the comparator and the switch drivers. VREF supplies the DAC's bottom plates and draws little. The cell's sizes and their reasons are in Changes from the published cell.

## Power by supply

The power bench runs eight back-to-back conversions with every input active and a checkerboard of weights (s = 0 in every conversion), after sixteen writes that are outside the window. The present circuit's figures come from the power bench in the CI run of commit b3e1bde (`signoff run signoff/sylmac.toml`, tt, extracted column and wordline array, other blocks from their schematics). The two other columns are earlier runs of `signoff sim signoff/sylmac.toml power --corner tt` on the schematic with estimated wire loads and the StrongARM comparator, before and after the cell change. The first cell had a 4/0.15 um foot, a 0.42/10 um diode and a plain 0.42/5 um load. Those runs were not repeated with the double-tail comparator.

| Supply | First cell, StrongARM (uW) | Present cell, StrongARM (uW) | Present circuit (uW) |
|---|---|---|---|
| VDD | 57.8 | 38.1 | 29.8 |
| VWL | 3.0 | 3.6 | 3.9 |
| VREF | 0.40 | 0.40 | 0.31 |
| Analog power | 61.2 | 42.1 | 34.1 |

VWL delivered a little more with the present cell because the 0.42/6 um foot adds gate area to every wordline. Most of the fall in VDD power from the second column to the third is the comparator's, which took 3.21 pJ per conversion as a StrongARM (CI run of commit bbd96e9, Comparator, The StrongARM) against 1.43 pJ now (Power by block).

## Power by phase

The bench also prints the charge drawn from VDD in each phase of a conversion, averaged over the eight conversions, counted from the C0 rising edge (same runs).

| Phase | First cell, StrongARM (pC) | Present cell, StrongARM (pC) | Present circuit (pC) |
|---|---|---|---|
| C0 high, wordlines up, precharge on (0 to 10 ns) | 1.26 | 0.09 | 0.05 |
| Evaluation (10 to 30 ns) | 1.43 | 0.60 | 0.56 |
| 10 ns after the wordlines fall (30 to 40 ns) | 0.96 | 0.79 | 0.89 |
| Rest of the conversion (40 to 200 ns) | 2.77 | 2.75 | 1.80 |

The first three phases hold the selected cells' divider current. The last phase holds precharge, the comparator, the DAC switching and the sampling switches, which the cell does not change. It is about 1 pC lower in the present circuit, close to the charge that the comparator saves.

## Power by block

The power bench also prints the energy per conversion that each block draws, over the same eight conversions. `make all` writes a copy of the top level into build/spice (sylmac/metered.py) in which every instance takes each of its supply pins through its own 0 V source, and the power deck includes that copy, so the product netlist carries no meters. Each block's current is charged at its supply's source voltage, so the loss in the 200 ohm source impedance of VWL and VREF counts with the block that draws the current, and the blocks add up to the supplies' total. The project row power_split holds that sum within 1 % of the total. The figures below are from the power bench in the CI run of commit b3e1bde (tt, extracted column and wordline array, other blocks from their schematics).

| Block | Supply | Energy per conversion (pJ) | Share |
|---|---|---|---|
| Column (sixteen cells and the precharge) | VDD | 3.241 | 48 % |
| Comparator | VDD | 1.426 | 21 % |
| Wordline array | VDD | 1.137 | 17 % |
| Wordline array | VWL | 0.789 | 12 % |
| CDAC with its switch drivers, sampling switches and write driver | VDD and VREF | 0.225 | 3 % |
| Total of the blocks | | 6.818 | |
| Total of the supplies (analog_pj, 34.09 uW at 5 MS/s) | | 6.818 | |
| Sequencer and its interface buffers, apart | VDDL | 1.049 | |

The total meets the project's 8 pJ, and the blocks add up to the supplies' total within rounding (power_split). The column takes about half of the energy, set by the selected cells' dividers and load gates (Power by phase). The comparator draws its 1.43 pJ over five strobes per conversion, against the project's budget of 1 pJ, which it misses. Most of that charge is the input pair's channel, which forms at every strobe and is removed when the common source is reset to VDD (Comparator, Energy). The row comparator_energy is pending, with three recorded attempts to reach the budget (Comparator attempts 4, 5 and 6). The VDDL energy covers the sequencer in d_cosim, which draws nothing, and the 81 kit buffers around it, so it is a lower bound for the synthesized logic.

## Power by pattern

Every pattern below was run on the same bench after regenerating its stimulus, on the schematic with the StrongARM comparator (the runs of Power by supply). The weights are written once, before the eight conversions. The patterns were not rerun with the double-tail comparator.

| Pattern | Inputs | s | First cell, StrongARM (uW) | Present cell, StrongARM (uW) |
|---|---|---|---|---|
| checkerboard (the bench's own) | all 16 | 0 | 61.2 | 42.1 |
| random_all | all 16 | -4 | 61.1 | 42.0 |
| all_plus | all 16 | +16 | 60.7 | 41.7 |
| all_minus | all 16 | -16 | 60.8 | 41.6 |
| random_half | about half, seeded | -4 to +2 | 42.5 | 33.5 |

Every input active draws most, since each selected cell adds its wordline and divider charge. With every input active the weights moved the power by less than 0.5 uW, through the DAC switching and the comparator, and a dot product near zero drew most, so the bench uses the checkerboard.

## Standby

With the clock stopped in idle, SYLMAC draws 1.74 uA at ff, 85 C against the specification's limit of 5 uA (standby bench in the CI run of commit b3e1bde, extracted column and wordline array, sar_control as its synthesized kit cells). The standby bench sets a checkerboard of weights by .ic, resets the sequencer, runs one conversion with every input active and three idle cycles, and then holds the clock low. It averages the supply currents from 1.5 to 1.98 us after the clock stops, and it prints no figure unless every cell still holds its weight and READY is high.

| Supply | Current (uA) |
|---|---|
| VDD | 1.672 |
| VDDL (sar_control and its interface buffers) | 0.089 |
| VWL | -0.026 |
| VREF | 0.0001 |
| Total (idd_ua) | 1.735 |

VWL takes back 0.026 uA at ff. Most of the VDD current comes from the load gates, which approach their hold level slowly once the last wordline has fallen, while the low-Vt loads amplify what offset is left. The bench therefore runs a conversion with every row active before the stop, so that every cell is in that tail (see the note Standby current after use). Two variants were run with the StrongARM comparator and not repeated. With the weights set by .ic alone and no wordline activity, the same window read 0.36 uA, of which VDD was 0.30 uA. After sixteen writes through the synthesized logic in place of the .ic and the conversion, it read 1.69 uA (VDD 1.63, VDDL 0.088 uA). That run is too slow for CI, and its cost is given in CI time.

The synthesized sar_control has 234 kit cells, 62 of them flip-flops, and the 81 interface buffers of the d_cosim wrapper around them, 3282 transistors in all. Its VDDL current in the standby bench is 0.089 uA. The buffers alone drew 0.008 uA in an earlier readback run (in that bench's own window 1.45 to 1.93 us after its clock stop), which was not repeated. Note that the Liberty leakage of the routed block, 2.7 uA at ff, 100 C, 1.95 V (Results of the logic guide), is far above what the kit's SPICE cells give. The comparison below shows that the gap lies in the cells themselves.

### Logic leakage, ngspice against the Liberty

The leakage bench (benches/blocks/leakage.sp) simulates one sky130_fd_sc_hd__inv_1 and one sky130_fd_sc_hd__dfrtp_1 for every input state that the Liberty lists, each cell on its own supply source, at the Liberty's own process, supply and temperature. Each flip-flop is reset, clocked into its Q and then set to its state by 8 ns, and the supply current is averaged from 100 to 200 ns. Its post script reads the leakage_power entries of sky130_fd_sc_hd__ff_100C_1v95.lib and prints both figures and their ratio. The run was `signoff sim signoff/sylmac.toml leakage --corner ff --at vdd=1.95 --at temp=100` at commit e205241 (kit SPICE cells, 5.5 CPU-seconds).

| Cell | State | ngspice (nW) | Liberty (nW) | Liberty / ngspice |
|---|---|---|---|---|
| inv_1 | A | 0.374 | 14.56 | 39.0 |
| inv_1 | !A | 0.079 | 0.70 | 8.9 |
| dfrtp_1 | !RESET_B&!CLK&!D&!Q | 1.201 | 35.33 | 29.4 |
| dfrtp_1 | !RESET_B&!CLK&D&!Q | 1.447 | 37.91 | 26.2 |
| dfrtp_1 | !RESET_B&CLK&!D&!Q | 1.226 | 33.66 | 27.5 |
| dfrtp_1 | !RESET_B&CLK&D&!Q | 1.609 | 42.19 | 26.2 |
| dfrtp_1 | RESET_B&!CLK&!D&!Q | 1.247 | 36.35 | 29.1 |
| dfrtp_1 | RESET_B&!CLK&!D&Q | 1.637 | 34.85 | 21.3 |
| dfrtp_1 | RESET_B&!CLK&D&!Q | 1.463 | 36.75 | 25.1 |
| dfrtp_1 | RESET_B&!CLK&D&Q | 0.898 | 26.32 | 29.3 |
| dfrtp_1 | RESET_B&CLK&!D&!Q | 1.288 | 35.77 | 27.8 |
| dfrtp_1 | RESET_B&CLK&!D&Q | 1.261 | 30.70 | 24.3 |
| dfrtp_1 | RESET_B&CLK&D&!Q | 1.671 | 44.30 | 26.5 |
| dfrtp_1 | RESET_B&CLK&D&Q | 0.978 | 30.32 | 31.0 |

The Liberty lies 21 to 31 times above ngspice for the flip-flop in every state, and 39 times above it for the inverter with its pfet off (A high) against 9 times with its nfet off. The kit's SPICE models at the Liberty's own corner therefore do not reproduce the Liberty's leakage, in any state and for either cell, and the gap is larger for the off pfet than for the off nfet. The bench cannot tell which of the two silicon follows, and this was not examined further.

The standby row is judged on the ngspice figure, because the row is a transistor-level simulation of the whole IP, and only the ngspice figure comes from the same device models and corner as the analog blocks, whose leakage makes up 95 % of the standby current. The Liberty figure serves as the bound: with it in place of the simulated VDDL current the total would be about 4.3 uA, still under the limit of 5 uA.

The readback bench keeps the old whole-circuit run, in which sar_control runs through d_cosim. It writes the same checkerboard, stops the clock for 2 us and then reads every row back alone. Its row (readback, project) holds the read-back errors to zero at ff. It also prints idd_ua, 1.58 uA at ff in the CI run of commit b3e1bde, which leaves out the logic's own leakage.

## Running other patterns

To run another pattern, write its stimulus and run the bench, then restore the bench's own stimulus:

```
python3 -c "from sylmac import stimulus; stimulus.write_program(stimulus.power_program('all_plus'), 'power', 'build/stimulus')"
signoff sim signoff/sylmac.toml power --corner tt
python3 -m sylmac.stimulus build/stimulus power
```

Each run took about 1.3 CPU-minutes at commit e34fafd (power, tt, at a load of about 4), with the StrongARM comparator.
