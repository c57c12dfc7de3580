# SYLMAC

SYLMAC is a signed binary dot-product column for the SKY130 process. It stores sixteen weights w(i) = +1 or -1 in voltage-divider-bias current-source 10T cells, takes sixteen binary inputs X(i) and returns the dot product s = sum of w(i) X(i) as a 5-bit two's-complement code 150 ns after evaluation starts, on a 50 MHz clock and a 1.62 to 1.98 V supply that it may share with noisy column logic. It is meant for the feature layer of an image sensor, next to the pixel columns.

The active inputs raise their wordlines together for one clock period. Every matching cell discharges BL and every opposed cell discharges BLB by one count (about 23 mV at typical), so the bitline difference carries s and common-mode movement cancels. The pair is sampled onto a differential capacitor DAC and converted by a StrongARM comparator under a synchronous SAR sequencer.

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

Every figure below comes from the schematic with estimated wire loads, because no block is drawn yet. Each was produced by `signoff sim signoff/sylmac.toml BENCH --corner CORNER` on the bench named, except the logic and flow figures, which come from `make logic-check` and `make flow-check`. CI reruns every row with `signoff run`.

| Row | Limit | Result | Bench and corners |
|---|---|---|---|
| function_typical | 0 bit errors | 0 | function, tt |
| function_corners | 0 bit errors | 0 at each corner | function, tt, ss, ff, sf, fs |
| code_error | at most 1 code | 0, every code equals min(s, 15) | dotproduct, tt |
| sign | 0 values | 0 at each corner | dotproduct, all five corners |
| monotonic | 0 steps | 0 at each corner | dotproduct, all five corners |
| disturb | 0 flipped bits | 0; lowest stored-high node 1.47 V at ff and 1.30 V at ss | disturb, ff and ss, 30 mismatch samples each |
| ripple_zero | at most 0.5 LSB | 0.13 LSB | ripple, tt |
| ripple_plus8, ripple_minus8 | at most 1 LSB | 0.035 and 0.031 LSB | ripple, tt |
| conversion_time | at most 200 ns | 149.9 ns, every decision resolved | latency, ss at -40 C and 85 C |
| analog_power | at most 50 uW | 42.5 uW | power, tt |
| standby_current | at most 5 uA | 0.13 uA, weights read back | standby, ff; sar_control through d_cosim, see open items |
| model_agreement | at most 0.5 LSB | not built | |
| read_snm (stretch) | at least 200 mV | 657 mV | snm, ss |
| read_access, write_access (reported) | | read 61 to 127 ns, write 9.4 to 10.7 ns | access, all five corners |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic |
| flow_setup, flow_hold, flow_route | no negative slack, 0 violations | 1.920 ns, 0.218 ns, 0 | flow, sky130hd slow and fast Liberty with 5 % derate |
| hold_margin (project) | at least 10 | 33 to 62 | hold, sf and ff at 1.62 V and 1.98 V, 85 C |
| hold_sag (project) | at most 10 % | 0.06 % after 1 ms | hold, sf and ff at 1.62 V and 1.98 V, 85 C |
| vwl_rest (project) | at most 1 % | 0.0006 % at ff, below 0.00002 % elsewhere | rail, all five corners |

Other figures from the block benches, all schematic: the typical LSB is 20.98 mV and VREF 0.385 V (lsb, tt); the cell read current is 0.382 uA at tt and 0.68 to 1.27 times that over the corners, with a 1.5 to 2.0 % sigma over 64 cells (cell_current, cell_spread); the sixteen-row wordline rise is 1.3 ns at fs (access); the comparator decides within 3.7 ns at every corner for a 1.5 mV input, with an offset sigma of 2.5 to 3.4 mV and an estimated noise of 0.2 mV rms (comparator, comparator_noise); VWL droops by 0.04 mV at the start of evaluation (dotproduct, tt); the code gain against s runs from about 0.69 (ss) to 1.45 (ff) of typical, so codes away from zero differ from s at the other corners, where no code-error limit applies (dotproduct, all five corners).

The full table of rows, with their status, is printed by `signoff run signoff/sylmac.toml`. Open items are listed in `signoff/pending`.

## Getting started

SYLMAC needs the tools of the `chip` machine image: ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys and OpenROAD-flow-scripts, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run a conversion sweep over all 33 dot products at the typical corner. It prints the code of every value and the figures of the sweep:

```
make sweep
```

Run the tests (measurement code and the sequencer's testbench and reset test):

```
make test
```

Both commands install the Python packages that they need and build the netlists, the stimulus and the sequencer first. `signoff run signoff/sylmac.toml` runs every bench at its corners; in the last CI run its specification rows took 59 minutes on 8 cores. `.ci/run` does the whole check that CI runs, which took 71 minutes there.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with column logic |
| VDDL | supply | logic supply of the sequencer and interface buffers, same voltage as VDD |
| VWL | reference in | compute wordline level, 0.85 V, through at most 200 ohm |
| VREF | reference in | DAC reference, 0.418 V, through at most 200 ohm |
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

The sign decision sees the sampled difference raised by a quarter of an LSB, and every later decision sees it raised by three quarters, because the bit-3 groups are 7.5 units on TOPP and 8.5 units on TOPN. With a gain g of DAC units per count the code is therefore min(-1, floor(g s + 0.75)) when g s + 0.25 is negative and floor(g s + 0.75) otherwise, clipped to 15. s = +1 and s = -1 then keep their sign down to a gain of 0.25. At typical the measured gain is about 1.04, so s = +7 to +14 read one code high (see the note Codes one high at typical).

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | column, wordline array, CDAC, wire-load estimate and top level, as SPICE |
| rtl/ | sar_control in SystemVerilog |
| tb/ | the sequencer's Icarus testbenches and its d_cosim wrapper |
| flow/ | the OpenROAD flow script of sar_control on sky130hd |
| benches/ | ngspice benches of the specification rows, and block benches under blocks/ |
| sylmac/ | stimulus generator, raw-file reader and measurement code |
| tests/ | pytest cases, their inputs in cases/, and planted faults in faults/ |
| layout/ | the Magic Tcl script that draws the column, and the script of its picture |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, the design review and the block write-ups |
