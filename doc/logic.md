# SAR sequencer (sar_control)

sar_control runs the SYLMAC column from one 50 MHz clock. A conversion raises the wordlines of the active inputs, releases the bitline precharge for one clock period, samples the bitline pair onto the capacitor DAC and resolves a 5-bit two's-complement code in five comparator decisions with monotonic switching. A write stores one weight through the write driver. The logic is synthesizable SystemVerilog (rtl/sar_control.sv). Every output is a register or a gate of rising-edge and falling-edge registers that never change together, so no output glitches.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| CLK | in | 50 MHz clock. It may stop only in idle. |
| RST_N | in | Asynchronous reset, active low. It forces idle at once and clears CODE, DONE and READY. |
| START | in | Starts a conversion at a rising edge while READY is high. X is sampled at that edge. |
| WE, WADDR[3:0], WDIN | in | Writes one weight at a rising edge while READY is high (WDIN = 1 stores +1). WE wins over START. |
| X[15:0] | in | Binary inputs |
| CMPP, CMPN | in | Comparator decision, CMPP high when V(TOPP) > V(TOPN). Only CMPP is used. |
| RWL_EN[15:0] | out | Wordline at the compute level |
| WWL_EN[15:0] | out | Wordline at VDD for a write |
| WRITE | out | Local wordline rail at VDD |
| PRE_N | out | Bitline precharge, on when low |
| WEN, WDATA | out | Write driver enable and data |
| SAMPLE | out | Sampling switches closed when high |
| CMP_CLK | out | Comparator clock, CLK gated by an enable that changes only while CLK is low. The comparator evaluates while it is high. |
| DACP[3:0], DACN[3:0] | out | Moves the capacitor of weight 2^k on the TOPP or TOPN side from VREF to VSS |
| DOFS | out | Moves the quarter-unit offset capacitor on TOPN from VREF to VSS |
| CODE[4:0] | out | Result, valid while DONE is high |
| DONE | out | Rises with CODE and stays high until the next accepted START or reset |
| READY | out | Registered. High exactly when START or WE will be accepted at the next rising edge. |

In idle, RWL_EN, WWL_EN, WRITE, WEN, CMP_CLK, DACP, DACN, DOFS and PRE_N are low, and SAMPLE is high. READY rises at the first rising edge after RST_N is released.

## Conversion timing

A conversion takes ten cycles, C0 to C9, and each cycle starts at a rising edge. The rising edge that accepts START is the start of C0.

| Edge | Action |
|---|---|
| C0 rise | RWL_EN takes X. DONE and READY fall. Precharge stays on for the high half. |
| C0 fall | PRE_N rises and evaluation starts |
| C1 fall | RWL_EN falls, so the window is one full period whatever the duty cycle |
| C2 rise | SAMPLE falls |
| C2 fall | DOFS rises |
| C3 to C7 | CMP_CLK is high during the high half |
| C3 fall | CMPP is latched and CODE[4] = NOT CMPP. DACP[3] rises if CMPP is high, else DACN[3]. |
| C4, C5, C6 fall | CMPP gives CODE[3], CODE[2], CODE[1] and switches bit 2, 1 or 0 of DACP or DACN in the same way |
| C7 fall | CMPP gives CODE[0]. Nothing switches. |
| C8 rise | CODE is registered and DONE rises. SAMPLE rises, PRE_N falls and DACP, DACN and DOFS return to zero. |
| C9 | Precharge. READY is high, so a START at the end of C9 begins the next C0 (5 MS/s). |

The sign decision sees a quarter LSB of offset from DOFS, and the unequal bit-3 groups of the capacitor DAC (7.5 units on TOPP, 8.5 on TOPN) add half an LSB after it, so the later decisions see three quarters. The sequencer itself is unchanged by this, because the groups switch on the same DACP[3] and DACN[3] as before. With a gain of exactly one, as in the testbench's column model, the code is s clipped to -16 to 15, where s is the dot product. For example s = +1 gives 00001, s = -1 gives 11111 and s = 16 gives 01111.

## Write timing

| Edge | Action |
|---|---|
| W0 rise | WWL_EN[WADDR], WRITE and WEN rise, WDATA takes WDIN, SAMPLE falls and PRE_N rises. READY falls. |
| W1 rise | WWL_EN and WRITE fall. READY stays low for one cycle so that the wordline rail settles. |
| W1 fall | WEN falls, SAMPLE rises and PRE_N falls. |
| W2 rise | READY rises |

The write driver stays on for half a cycle after the wordline falls, so that the access device's channel charge drains into a driven bitline rather than into the cell. A write leaves CODE and DONE unchanged. If START and WE are both high at an accepted edge, the write is done and DONE stays high, so that you can see that START was not taken.

## Running the benches

| Command | What it does |
|---|---|
| `make logic-check` | Compiles both Icarus benches and prints `failures` and `unknown_outputs` |
| `make cosim` | Builds build/logic/sar_control_cosim.vvp for d_cosim (also part of `make all`) |
| `signoff sim signoff/sylmac.toml cosim_smoke --corner tt` | Runs one write and one conversion through d_cosim in ngspice |
| `make synth` | Runs the flow's synth stage alone and writes build/spice/sar_control_synth.spice (also part of `make all`) |
| `make flow-check` | Runs the stock OpenROAD flow on sky130hd and prints `setup_slack_ns`, `hold_slack_ns` and `violations` |

The testbench (tb/sar_control_tb.sv) drives sar_control against a model of the column that stores the written weights, samples the dot product in quarter LSB, adds a quarter for DOFS and decides from the DAC state with the unequal bit-3 groups. A scoreboard predicts every output from the schedule above and compares all of them just after and just before every clock edge. It runs the 33 dot products from -16 to 16 with at most one write between values, 40 seeded random conversions, back-to-back conversions, START and WE refused during a conversion, WE winning over START, START refused in the idle cycle after a write, clock duty cycles of 35 % and 65 %, a stopped clock in idle, and asynchronous resets during a conversion and during a write. The model also counts physical hazards, such as a wordline high with SAMPLE open or the write driver on with SAMPLE closed, and each one is a failure.

The reset test (tb/sar_control_reset_tb.sv) holds RST_N low with every input unknown, then with START and WE high, and samples every output bit each nanosecond. It then writes, converts and resets again in the middle of a conversion. `unknown_outputs` counts the output bits that were ever X or Z after reset was first asserted.

Note that Icarus 13 returns 1 from `$isunknown` of a concatenation even when every bit is known, so the benches test for unknowns with a reduction XOR instead.

## Cosimulation

In the whole-circuit benches the logic runs in Icarus through the d_cosim model of ngspice. You include the subcircuit with `.include $ROOT/benches/include/sar_control_cosim.spice` and instantiate `sar_control` with the ports of the table above in order, bit 0 first, followed by VDDL and VSS. Each input passes through a sky130_fd_sc_hd__buf_1 and an adc_bridge at half of {vdd}. Each output leaves through a dac_bridge with 100 ps edges and a sky130_fd_sc_hd__buf_4 (PRE_N and SAMPLE), buf_1 (RWL_EN, WWL_EN, DACP, DACN and DOFS, each of which drives one small gate) or buf_2 (the rest), all powered from VDDL. The bridges and d_cosim add 20 ps of delay ahead of the 100 ps edge.

The wrapper (tb/cosim/sar_control_cosim.sv) has one input vector [26:0] and the output vector [53:0]. The output is declared as two ports, [53:32] and [31:0], because the Icarus shim of d_cosim holds each port in one 32-bit word and hangs on a wider port. The shim lists bits MSB first in declaration order, so the d_cosim node order is that of one [53:0] vector.

| Bits | Input | Bits | Output |
|---|---|---|---|
| 0 | CLK | 15:0 | RWL_EN |
| 1 | RST_N | 31:16 | WWL_EN |
| 2 | START | 32, 33, 34, 35 | WRITE, PRE_N, WEN, WDATA |
| 3 | WE | 36, 37 | SAMPLE, CMP_CLK |
| 4 | WDIN | 41:38 | DACP |
| 8:5 | WADDR | 45:42 | DACN |
| 24:9 | X | 46 | DOFS |
| 25 | CMPP | 51:47 | CODE |
| 26 | CMPN | 52, 53 | DONE, READY |

The subcircuit is written by tb/cosim/write_cosim_spice.py. Run it again after you change a port. signoff expands $ROOT in the d_cosim path and in every included file, and ngspice expands $PDK_ROOT from the environment. To run a deck with plain ngspice, replace $ROOT with the project path in copies of the deck and of the include file. Run `make cosim` before any bench that uses the logic. cosim_smoke takes 25 to 30 s of ngspice time at each corner.

## Synthesized netlist in SPICE

The standby bench simulates sar_control as its synthesized kit cells, so that the logic's leakage is in its figure. `make synth` runs the synth stage of the stock flow with flow/config.mk in build/synth (a few seconds), and flow/synth_to_spice.py turns its netlist 1_2_yosys.v into build/spice/sar_control_synth.spice. That file holds a subcircuit sar_control with the ports of the d_cosim wrapper in the same order, so either can stand under the top level. Every kit cell is an instance of its sky130_fd_sc_hd SPICE subcircuit with VPWR and VPB on VDDL and VGND and VNB on VSS. The input and output buffers of the d_cosim wrapper are copied unchanged around the logic, because they stand for the block's port buffers and for the drive that the analog blocks see, which keeps the analog side of the standby bench the same as in the other whole-circuit benches. The netlist has no clock tree and no port buffers of the flow's own.

The script fails if the netlist holds an assign, a port that the wrapper lacks or a cell that the kit's SPICE library lacks. Only the standby bench includes the file, and it is rebuilt by `make all` whenever the RTL, the flow configuration or the wrapper changes. No bench runs the flow.

## Flow

flow/run_flow.sh runs the stock flow stage by stage in build/flow, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. It then times the routed database at both corners with the extracted parasitics and the constraints of flow/sar_control.sdc, which include a 5 % early and late derate. Violations are the detailed router's last count plus the nets that fail the antenna check. The script exits non-zero if a stage fails or a figure can't be read.

| Port group | Constraint |
|---|---|
| Control and data inputs, RST_N | Input delay 0.5 to 6.0 ns after the rising edge |
| CMPP, CMPN | Input delay 1.0 to 7.0 ns after the rising edge, latched on the falling edge |
| Every output, CMP_CLK included | Output delay 0 to 4.0 ns before the rising edge, 20 fF load |

RST_N is timed like a data input, so its release must meet recovery to both clock edges. CMP_CLK is timed as an output because it clocks only the comparator outside the block. The comparator's own delay is budgeted in the CMPP input delay.

## Results

| Figure | Value | Source |
|---|---|---|
| failures | 0 | Icarus testbench and reset test |
| unknown_outputs | 0 | Icarus reset test |
| setup_slack_ns | 1.920 | Routed, slow corner, CMPP to the falling-edge DAC registers |
| hold_slack_ns | 0.218 | Routed, fast corner |
| violations | 0 | Routed |
| Conversion, START edge to DONE | 160.3 ns at tt, ss and ff | cosim_smoke, transistor-level kit buffers |

The routed block has 62 flip-flops (6_final.v of `make flow-check`). Its Liberty leakage at ff, 100 C, 1.95 V is 5.26 uW, or 2.7 uA, of which the flip-flops take 1.1 uA (`openroad -exit -no_init flow/leakage.tcl` after `make flow-check`, every net held still).
