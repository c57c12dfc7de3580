# SYLMAC

SYLMAC is a signed binary dot-product column for the SKY130 process. It stores sixteen weights w(i) = +1 or -1 in voltage-divider-bias current-source 10T cells, takes sixteen binary inputs X(i) and returns the dot product s = sum of w(i) X(i) as a 5-bit two's-complement code 150 ns after evaluation starts, on a 50 MHz clock and a 1.62 to 1.98 V supply that it may share with noisy column logic. It is meant for the feature layer of an image sensor, next to the pixel columns.

The active inputs raise their wordlines together for one clock period. Every matching cell discharges BL and every opposed cell discharges BLB by one count (about 23 mV at typical), so the bitline difference carries s and common-mode movement cancels. The pair is sampled onto a differential capacitor DAC and converted by a double-tail comparator under a synchronous SAR sequencer.

```
 X[15:0] START WE WADDR[3:0] WDIN CLK RST_N            CODE[4:0] DONE READY
        |                                                     ^
   +----v------------------ sar_control (SystemVerilog) -----+----+
   | RWL_EN WWL_EN WRITE   PRE_N  WEN WDATA   SAMPLE  CMP_CLK  DACP/DACN[3:0] DOFS
   v                         |      |            |        |        |      ^ CMPP/CMPN
 wl_array: 16 wl_driver on   |      |            |        |        |      |
 VWLR (VWL, or VDD to write) v      v            v        |        v      |
   | WL[15:0]  column: 16 bitcell10t + precharge <- write_driver   sample_switch -> cdac -> comparator
   +-------->  BL, BLB ------------------------------------------> TOPP, TOPN ------^
```

## Results

The column (sixteen bitcell10t and the precharge) and the wordline array are drawn, and every bench that uses them simulates their extracted netlists. The other blocks are simulated from their schematics, with estimated wire loads on the links between blocks that are not drawn. signoff's report says "met on the schematic" for these rows, because not every block is drawn. The figures below come from the CI run of commit b3e1bde (`signoff run signoff/sylmac.toml` and `signoff run signoff/column.toml` inside `.ci/run`), unless a row names another run. Rows on the cell alone (hold, snm) simulate the bitcell10t schematic.

| Row | Limit | Result | Bench and corners | Netlist |
|---|---|---|---|---|
| function_typical | 0 bit errors | 0 | function, tt | extracted column and wordline array |
| function_corners | 0 bit errors | 0 at each corner | function, all five corners | extracted column and wordline array |
| code_error | at most 1 code | 1: s = -16, -14, -12, -11, -10, -8, -6, -4, -2, 0, +2, +6 and +8 read one high, every other code equals min(s, 15) | dotproduct, tt, reltol 1e-3 | extracted column and wordline array |
| sign | 0 values | 0 at each corner | dotproduct, all five corners | extracted column and wordline array |
| monotonic | 0 steps | 0 at each corner | dotproduct, all five corners | extracted column and wordline array |
| disturb | 0 flipped bits | 0 in every sample; lowest stored-high node 1.77 V at ff and 1.47 V at ss | disturb, ff and ss, 30 mismatch samples each | extracted column and wordline array |
| column_disturb (drawn column) | 0 flipped bits | 0 in every sample; lowest stored-high node 1.77 V at ff and 1.47 V at ss | disturb, ff and ss, 30 samples, `signoff/column.toml` | extracted column and wordline array |
| column_wordline_start (project) | at least 0.99 VWL | 0.99944 at ff and 0.99896 at ss, lowest wordline of all sixteen | the same | extracted column and wordline array |
| column_line_low (project) | above VWL | 523 mV above at ff and 396 mV above at ss | the same, each line loaded by a stand-in of the measured C(top) | extracted column and wordline array |
| column_line_low_crossing (project) | above VWL | 135 mV above | disturb, ff at 1.62 V and 85 C, nominal die | extracted column and wordline array |
| ripple_zero | at most 0.5 LSB | 0.002 LSB | ripple, tt | extracted column and wordline array |
| ripple_plus8, ripple_minus8 | at most 1 LSB | 0.022 and 0.022 LSB | ripple, tt | extracted column and wordline array |
| conversion_time | at most 200 ns | 149.9 ns, every decision resolved | latency, ss at -40 C and 85 C | extracted column and wordline array |
| analog_power | at most 50 uW | 34.1 uW with every input active (VDD 29.8, VWL 3.9, VREF 0.3 uW) | power, tt | extracted column and wordline array |
| standby_current | at most 5 uA | 1.74 uA | standby, ff | extracted column and wordline array, sar_control as synthesized kit cells |
| model_agreement | at most 0.5 LSB | 0.116 LSB | model, tt | model against extracted column and wordline array |
| read_snm (stretch) | at least 200 mV | 647 mV | snm, ss | cell schematic |
| ripple rows at every corner (stretch) | 0.5 and 1 LSB | at most 0.030 LSB | ripple, all five corners | extracted column and wordline array |
| read_access, write_access (reported) | | read 55 to 123 ns; write 21.1 to 24.4 ns, set by the rising stored node | access, all five corners | extracted column and wordline array |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic | RTL in Icarus |
| flow_setup, flow_hold, flow_route | no negative slack, 0 violations | 1.920 ns, 0.218 ns, 0 | flow, sky130hd slow and fast Liberty with 5 % derate | routed sar_control |
| hold_margin (project) | at least 10 | 121 to 1833 | hold, sf and ff at 1.62 V and 1.98 V, 85 C | cell schematic |
| hold_sag (project) | at most 10 % | 0.02 % after 1 ms | hold, sf and ff at 1.62 V and 1.98 V, 85 C | cell schematic |
| vwl_rest (project) | at most 1 % | 0.0006 % at ff, below 0.00002 % elsewhere | rail, all five corners | extracted wordline array |
| lsb_typed, vref_typed (project) | within 2 % | +0.006 % and -0.008 % | lsb, tt, reltol 1e-4 | extracted column and wordline array |
| readback (project) | 0 rows | 0: every weight reads back after a 2 us clock stop | readback, ff | extracted column and wordline array, sar_control through d_cosim |
| sign_mismatch (project) | 0 values | 0 in all 30 samples at fs and at ss; smallest input before any strobe 9.21 mV (fs) and 8.32 mV (ss) | sign_mismatch, fs and ss, 30 mismatch samples each, reltol 1e-4 | extracted column and wordline array |
| model_sign_margin (project) | at least 5 sigma | 7.42 at ss and 7.74 at fs | model, ss and fs | model, comparator offset run, DAC plate mismatch |
| latency_sign (project) | 0 values | 0 at -40 C and 85 C | latency, ss at -40 C and 85 C, reltol 1e-4 | extracted column and wordline array |
| latency_resolved (project) | 0 decisions | 0 at -40 C and 85 C, judged on the comparator's latch nodes | latency, ss at -40 C and 85 C | extracted column and wordline array |
| power_split (project) | within 1 % | 0.000 %: the blocks add up to the supplies' 6.82 pJ per conversion | power, tt | extracted column and wordline array |
| conversion_energy (project) | at most 8 pJ | 6.82 pJ | power, tt | extracted column and wordline array |
| comparator_energy (project) | at most 1 pJ | 1.43 pJ, not met: pending, out of reach with three recorded attempts | power, tt | extracted column and wordline array |

The drawn column passes DRC in KLayout and in Magic and matches its schematic in LVS, and so do bitcell10t, the precharge, wl_driver and the wordline array on their own (`signoff run signoff/column.toml`, SIGNOFF PASS). The column is 13.8 um wide and 189 um long (2611 um2), and BL and BLB load 24.0 fF each in its extraction. The wordline array covers 3020 um2.

SYLMAC has no feedback amplifier and no self-biased block, so no stability or start-up row applies. VWL and VREF come from outside through the datasheet's 200 ohm. The cell's dividers hang from VDD through their diodes and are switched by the wordline, the comparator is a clocked latch, and the sampling switches and the DAC are switches driven by the sequencer.

The comparator is a double-tail latch whose offset is set by its input pair (Comparator). Its offset run (model bench at tt, ss and fs) gives an offset sigma of 1.13 to 1.23 mV at the common mode of the sign decision and 1.08 to 1.20 mV at that of the last decision, with mean and history error together within 0.47 mV, where the StrongARM before it gave 3.8 to 4.3 mV. Its estimated noise is 0.12 to 0.17 mV rms (comparator_noise in the model bench). The energy per conversion splits into the column 3.24 pJ, the comparator 1.43 pJ, the wordline array 1.14 pJ on VDD and 0.79 pJ on VWL, and the DAC, sampling switches and write driver 0.22 pJ (power, tt).

Other figures from the same CI run: the typical LSB is 22.53 mV and the DAC unit at VREF = 0.421 V is 22.53 mV, taken after a comparator strobe (lsb, tt). The sixteen-row wordline rise is 1.88 ns at fs (access), and VWL droops by 0.04 to 0.14 mV at the start of evaluation (dotproduct, all five corners). The code gain against s runs from about 0.64 (ss) to 1.4 (ff) of typical, so codes away from zero differ from s at the corners other than tt, where no code-error limit applies. With each line loaded by the measured C(top), the lowest line stays 135 mV above VWL at ff, 1.62 V and 85 C (and 523 mV at ff), less than the 0.2 V that a larger LSB would need, so the LSB stays at 22.53 mV.

The whole-circuit benches that judge only codes (dotproduct, function, ripple) run at ngspice's reltol of 1e-3, and at that tolerance a code near a threshold can differ by one from a run at 1e-4 (note Floating top plates at the default tolerance). The dotproduct row at tt reads s = 0 as +1 at 1e-3. The same bench at reltol 1e-4, on a copy of the deck run outside CI at commit fb1ed5a (`signoff sim` of a configuration that includes signoff/sylmac.toml), reads every code at tt exactly, code_error 0, and s = 0 as 0 at tt and at ff.

Block figures from benches that CI does not run: the cell read current is 0.401 uA at tt and 0.67 to 1.29 times that over the corners (`make cell-current` at commit f931208), with a 1.4 to 1.7 % sigma over 64 cells in 5 mismatch samples (cell_spread, tt). The comparator bench reads every strobe right at every corner and decides a 1.5 mV input at 1.25 V within 7.2 ns at ss and 4.2 to 6.6 ns elsewhere (`signoff sim signoff/sylmac.toml comparator --corner C` at commit 9150b16). The cdac bench, with the comparator on the top plates, gives C(top) of 18.22 units at tt (`signoff sim signoff/sylmac.toml cdac --corner tt` at commit d577cb0). The comparator and the shortest whole-circuit bench, sign_mismatch, also work at the crossings of the specification's ranges (Crossings). The leakage bench compares one inv_1 and one dfrtp_1 in ngspice with the kit's Liberty at ff, 1.95 V, 100 C, where the Liberty lies 9 to 39 times above ngspice (`signoff sim signoff/sylmac.toml leakage --corner ff --at vdd=1.95 --at temp=100` at commit e205241, see Analog power).

Two other successors of the StrongARM and three double-tail trials before them were tried and not kept (Comparator, Candidates weighed, and doc/attempts). The full table of rows, with their status, is printed by `signoff run`. Open items are listed in `signoff/pending`.

`signoff run --release` was run on the same clone of commit b3e1bde after the CI check. On signoff/column.toml it ends in SIGNOFF PASS. On signoff/sylmac.toml it ends in SIGNOFF OPEN (exit 0): 30 of 31 spec items pass, and comparator_energy stands unmet at 1.43 pJ and recorded as out of reach with three attempts (doc/attempts/comparator_4.md to _6.md). All five planted faults are caught.

## Getting started

SYLMAC needs the tools of the `chip` machine image: ngspice 45 with d_cosim, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD-flow-scripts, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run a conversion sweep over all 33 dot products at the typical corner. It prints the code of every value and the figures of the sweep:

```
make sweep
```

Run the tests (measurement code and the sequencer's testbench and reset test):

```
make test
```

Both commands install the Python packages that they need and build the netlists, the stimulus, the sequencer, its synthesized netlist and the layouts of the column and the wordline array first. `signoff run signoff/sylmac.toml` runs every bench at its corners, and `signoff run signoff/column.toml` checks the drawn column and wordline array. `.ci/run` does the whole check that CI runs. In the CI run of commit b3e1bde, on a clean clone with shared/ beside it, an empty HOME and nothing else running for all but its first minute, it took 39 minutes 53 s on 8 cores and 240 CPU-minutes (237.7 user and 2.7 system, from `time .ci/run`). That misses the project's budget of 200 CPU-minutes by 20 % and leaves 7 s under the 40 minutes. The rise from the 162 to 174 CPU-minutes of the StrongARM's runs comes from sign_mismatch and latency at reltol 1e-4, from whole-circuit runs about 30 % slower with the new comparator, and from the comparator_pair_width fault, now caught, which reruns the model bench at ss and fs. On 2 cores the same work needs about 120 minutes of CPU time per core, at the limit of 120 minutes that a landing may take, so the CPU time must come down before more benches are added (CI time, The double-tail comparator). The cost of each bench is given in CI time.

The block benches at the crossings of the specification's ranges run with `make crossings`, outside CI.

The model of the column (sylmac/model.py) takes its parameters from block runs that its own bench, model, makes at the same corner, and is compared with the extracted column over the 33 dot products in CI. Its code-error histograms, gain error and sign-error rates at every corner come from a longer run outside CI, which writes build/model/report.json (about 18 CPU-minutes, see Model):

```
make model-report
```

The integrator's view of the IP (pins, timing, reference inputs and results) is in the SYLMAC datasheet. Its figures are drawn by `make plots`, outside CI, from the folder of a `signoff run signoff/sylmac.toml` (build/signoff/sylmac unless PLOT_RUN names another) and from the model's report (build/model/report.json, or PLOT_REPORT). The script fails if an input is missing or garbled, and no figure may exceed 200 KB. Name the runs at the foot of the figures:

```
make plots PLOT_RUN_LABEL="CI run of commit COMMIT" PLOT_REPORT_LABEL="make model-report at commit COMMIT"
```

## Layout

The column is drawn by a short Magic Tcl script, layout/column.tcl, which `make layout` runs into build/layout. The script draws bitcell10t once as two mirrored halves, steps it sixteen times above the precharge, and labels every port on metal in the top cell. BL and BLB run as a matched pair in metal 2, symmetric about the cell's axis, with VSS outside them and VDD on the axis, so each has the same metal, length, vias and neighbours. Every cell has its own n-well and substrate taps. The precharge sits at the end of the column that faces the sampling switches.

`signoff extract signoff/column.toml column` matches the layout against spice/column.spice in a few seconds and writes the extracted netlist to build/extracted/column.spice. `make layout-png` draws the picture below from it.

![Column layout](doc/figures/column_layout.png)

The wordline array is drawn by layout/wl_array.tcl in the same style, and `make layout` runs it after the column script. The script draws wl_driver once and steps it sixteen times at the column's row pitch (11.52 um, starting 4.2 um up, above the precharge), so each driver sits beside its row and its WL output leaves on metal 1 at the height of the column's WL port. Every wordline is therefore the same 3.4 um of metal 1 from the driver's output pull-up to the array's edge, and extracts at 1.4 fF. In each driver the NOR of RWL_EN and WWL_EN sits on an n-well of its own on VDD, the weak output pull-down in the substrate, and the 8/0.35 um low-Vt output pull-up in an n-well on VWLR that runs the length of the array. VDD, VSS and VWLR run along the array in metal 2.

The WRITE inverter, the two rail switches and the VWL decoupling sit at the foot of the drivers, at the end that faces the precharge and the sampling switches, so the 32 enables keep a clear edge. The VDD-side rail switch (4/0.15 um) and the WRITE inverter each have an n-well of their own on VDD. The VWL-side rail switch is twelve low-Vt fingers of 8/0.35 um in an n-well on VWLR, with the sources strapped to the VWL rail on one side and the drains to the VWLR rail on the other. Below it, five 10 x 10 um nfets hold VWL against VSS along the VWL rail. Every device has the size and connections of spice/wl_array.spice and the wl_driver schematic. The array is 11.6 um wide and 258 um long (3020 um2), of which 69 um lie beyond the column's end.

| Port | Layer | Place |
|---|---|---|
| RWL_EN0 to RWL_EN15, WWL_EN0 to WWL_EN15 | metal 1 | edge away from the column, beside their row |
| WL0 to WL15 | metal 1 | edge that faces the column, at the height of the column's WL port |
| VDD | metal 2 | rail along the drivers, labelled at the far end |
| VSS, VWL | metal 2 | rails down to the decoupling, labelled at the foot |
| WRITE | metal 1 | at the WRITE inverter |

VWLR is labelled on its rail, so that benches can probe it as xwordlines.vwlr. `signoff extract signoff/column.toml wl_array` matches the array against spice/wl_array.spice in a few seconds, and `make layout-png` draws the picture below. The array and its driver pass DRC in KLayout and in Magic and match in LVS (`signoff run signoff/column.toml --only drc,lvs,pex` at commit da2840e).

![Wordline array layout](doc/figures/wl_array_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with column logic |
| VDDL | supply | logic supply of the sequencer and interface buffers, same voltage as VDD |
| VWL | reference in | compute wordline level, 0.85 V, through at most 200 ohm |
| VREF | reference in | DAC reference, 0.421 V, through at most 200 ohm |
| CLK | in | 50 MHz; may stop only while the sequencer is idle |
| RST_N | in | asynchronous reset, active low, forces idle |
| START | in | begins a conversion with X sampled at the same rising edge |
| X[15:0] | in | binary inputs |
| WE, WADDR[3:0], WDIN | in | writes one weight; WDIN = 1 stores +1 |
| CODE[4:0] | out | two's-complement result, valid while DONE is high |
| DONE | out | rises 8 cycles after START is accepted and falls when the next START is accepted |
| READY | out | high when START or WE will be accepted at the next rising edge |

If START and WE are both high at an accepted edge, the write is done and START is ignored, so DONE stays high. A write takes two cycles, during which READY is low.

## Timing

A conversion takes ten clock cycles, C0 to C9, so back-to-back conversions run at 5 MS/s.

| Cycle | Action |
|---|---|
| C0 rise | the selected wordlines rise to VWL while precharge still holds the lines |
| C0 fall | precharge is released and evaluation starts |
| C1 fall | the wordlines fall and evaluation ends |
| C2 | SAMPLE opens at the rising edge; the quarter-unit offset capacitor switches at the falling edge |
| C3 to C7 | five comparisons, strobed in the high half, latched at the falling edge; C3 gives the sign |
| C8 rise | CODE is registered, DONE rises, SAMPLE closes and precharge starts |
| C9 | precharge; READY is high |

The sign decision sees the sampled difference raised by a quarter of an LSB, and every later decision sees it raised by three quarters, because the bit-3 groups are 7.5 units on TOPP and 8.5 units on TOPN. With a gain g of DAC units per count the code is therefore min(-1, floor(g s + 0.75)) when g s + 0.25 is negative and floor(g s + 0.75) otherwise, clipped to 15. s = +1 and s = -1 then keep their sign down to a gain of 0.25. At typical, with VREF taken from the lsb bench after a comparator strobe, every code lies within one of min(s, 15). The codes that are one off sit at values whose residue lies within a few millivolts of a threshold, where the strobe's kick through the DAC state (about 3 mV after the bit-3 step) and the simulator's tolerance decide them (Comparator, Kick through the DAC state).

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | column, wordline array, CDAC, wire-load estimate and top level, as SPICE |
| rtl/ | sar_control in SystemVerilog |
| tb/ | the sequencer's Icarus testbenches and its d_cosim wrapper |
| flow/ | the OpenROAD flow script of sar_control on sky130hd, and the script that writes its synthesized netlist as SPICE |
| benches/ | ngspice benches of the specification rows, and block benches under blocks/ |
| sylmac/ | stimulus generator, raw-file reader and measurement code |
| tests/ | pytest cases, their inputs in cases/, and planted faults in faults/ |
| layout/ | the Magic Tcl scripts that draw the column and the wordline array, and the script of their pictures |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review, the block write-ups, and the figures with the script that draws them |
