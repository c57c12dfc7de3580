# SYLMAC datasheet

SYLMAC is a signed binary dot-product column for SKY130. It stores sixteen weights w(i) = +1 or -1 in voltage-divider-bias current-source 10T cells, takes sixteen binary inputs X(i) and returns the dot product s = sum of w(i) X(i), from -16 to +16, as a 5-bit two's-complement code. A conversion takes ten cycles of a 50 MHz clock, so you can run 5 M conversions per second. The column runs from the same 1.62 to 1.98 V supply as the image sensor's column logic, and the differential bitline pair rejects the common-mode disturbance that this logic puts on the supply.

The active inputs raise their wordlines together for one clock period. Each cell whose weight is +1 discharges BL by one count and each cell whose weight is -1 discharges BLB, so the difference V(BLB) - V(BL) carries s. The pair is sampled onto a differential capacitor DAC and converted under the SAR sequencer sar_control by a double-tail comparator, whose common source is reset to VDD between strobes. Two reference inputs set the scale: VWL is the wordline level during a conversion and so sets the cell current, and VREF sets the DAC step.

## Using SYLMAC

After power-up, hold RST_N low, then release it. READY rises at the first rising edge of CLK after the release. The weights are not reset, so you must write all sixteen before the first conversion. A weight is written by raising WE with its row on WADDR and its value on WDIN (1 stores +1) at a rising edge where READY is high. A conversion is started by raising START with the inputs on X at a rising edge where READY is high. CODE is valid once DONE rises, eight cycles later.

The code follows s with a gain g that depends on the corner and is not trimmed. At the typical corner s = -16, -14, -12, -11, -10, -8, -6, -4, -2, 0, +2, +6 and +8 read one code high, and every other value reads min(s, 15) (dotproduct bench, CI run of commit b3e1bde). That bench runs at ngspice's reltol of 1e-3, at which a code near a threshold can differ by one from a run at 1e-4 (note Floating top plates at the default tolerance). In the same run s = 0 reads +1 at tt, -1 at ff and 0 at ss, sf and fs, and no row judges it. At the other corners the code keeps the sign of every nonzero s and is monotonic in s, but its gain runs from about 0.64 (ss) to 1.4 (ff) and its error is not limited. The sequencer lowers every threshold by part of an LSB, so that no value sits on a tie. The sign decision sees s raised by a quarter of an LSB and every later decision by three quarters. The code is therefore floor(g s + 0.75) when g s + 0.25 is positive or zero and min(-1, floor(g s + 0.75)) otherwise, clipped to -16 and 15.

![Output code against s at every corner](figures/code_vs_s.png)

*Output code against s at every corner, with the ideal min(s, 15). dotproduct bench in `signoff run signoff/sylmac.toml` at commit 9150b16, the circuit of the CI run, whole circuit with the extracted column and the schematic comparator, at reltol 1e-3.*

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Analog supply, shared with the column logic |
| VDDL | supply | same voltage as VDD | Supply of sar_control and its interface buffers |
| VSS | supply | 0 V | Ground, common to VDD and VDDL |
| VWL | reference in | 0.85 V | Wordline level during a conversion |
| VREF | reference in | 0.421 V | DAC reference, set from the typical LSB |
| CLK | in | CMOS on VDDL | 50 MHz clock. It may stop only while READY is high. |
| RST_N | in | CMOS on VDDL | Asynchronous reset, active low. It forces idle at once and clears CODE, DONE and READY. |
| START | in | CMOS on VDDL | Starts a conversion at a rising edge where READY is high and WE is low |
| X[15:0] | in | CMOS on VDDL | Binary inputs, sampled at the edge that accepts START. X(i) = 1 raises row i. |
| WE | in | CMOS on VDDL | Writes one weight at a rising edge where READY is high. WE wins over START. |
| WADDR[3:0] | in | CMOS on VDDL | Row of the weight to write, sampled with WE |
| WDIN | in | CMOS on VDDL | Weight to write, sampled with WE. 1 stores +1 and 0 stores -1. |
| CODE[4:0] | out | CMOS on VDDL | Two's-complement result, CODE[4] is the sign. Valid while DONE is high. |
| DONE | out | CMOS on VDDL | Rises with CODE and falls at the edge that accepts the next START, or at reset |
| READY | out | CMOS on VDDL | High when START or WE will be accepted at the next rising edge |

The SPICE top level is the subcircuit sylmac, with its ports in the order VDD VDDL VSS VWL VREF CLK RST_N START WE WDIN WADDR0 to WADDR3 X0 to X15 CODE0 to CODE4 DONE READY, bit 0 of each bus first.

CODE, DONE and READY are registers on the rising edge of CLK. Every whole-circuit bench loads each of them with a sky130_fd_sc_hd__buf_1 input, and the routed sar_control is timed with 20 fF on every output.

## Timing

### Conversion

The rising edge that accepts START begins cycle C0. Every cycle starts at a rising edge of CLK.

| Cycle | Edge | Action |
|---|---|---|
| C0 | rise | X is sampled. The selected wordlines rise to VWL while precharge still holds the bitlines. DONE and READY fall. |
| C0 | fall | Precharge is released and evaluation starts |
| C1 | fall | The wordlines fall and evaluation ends. The window is one full clock period whatever the duty cycle. |
| C2 | rise | The sampling switches open and hold the bitline difference on the DAC |
| C2 | fall | The quarter-LSB offset capacitor switches |
| C3 | high, fall | Sign decision. The comparator is clocked in the high half and its decision is latched at the falling edge, after which the DAC moves. |
| C4 to C6 | high, fall | Decisions for CODE[3] to CODE[1], each followed by a DAC step |
| C7 | high, fall | Decision for CODE[0] |
| C8 | rise | CODE is registered and DONE rises. The sampling switches close, precharge starts and the DAC returns to VREF. |
| C9 | rise | READY rises. A START at the end of C9 begins the next C0. |

| Parameter | Value |
|---|---|
| START edge to DONE | 8 clock periods (160 ns) |
| Evaluation start to DONE | 149.9 ns against the specification's 200 ns (latency bench, ss at -40 C and 85 C, extracted column and wordline array, CI run of commit b3e1bde) |
| START edge to next START edge, back to back | 10 clock periods (200 ns, 5 M conversions per second) |
| DONE high, back to back | C8 and C9 (2 periods) |

CODE and DONE change only just after the C8 rising edge, and DONE falls just after the rising edge that accepts the next START. You can capture CODE at any rising edge at which DONE is high. With back-to-back conversions these are the C9 edge and the C0 edge of the next conversion. CODE itself holds until the next C8 edge, but DONE is the only signal that marks it valid.

### START, WE and READY

READY is a register. At a rising edge where READY is high, WE is accepted, or START if WE is low. At any other edge both are ignored, so you can hold START high to convert back to back, and a START or WE during a conversion or a write has no effect. If START and WE are both high at an accepted edge, the write is done, START is ignored and DONE stays high, so you can tell that START was not taken. READY is high in idle and in C9, and low from C0 to C8 and in the first two cycles of a write (W0 and W1).

### Writes

The rising edge that accepts WE begins cycle W0.

| Cycle | Edge | Action |
|---|---|---|
| W0 | rise | WADDR and WDIN are sampled. The sampling switches open and precharge is released, so the write driver swings only the bare bitlines. The local wordline rail switches to VDD, the selected wordline rises and the write driver drives BL and BLB. READY falls. |
| W1 | rise | The wordline falls and the rail returns to VWL. The write driver stays on for half a cycle, so that the access device's channel charge drains into a driven bitline rather than into the cell. |
| W1 | fall | The write driver turns off, precharge resumes and the sampling switches close |
| W2 | rise | READY rises after one cycle in which the rail settles back to VWL |
| W3 | rise | First edge at which the next START or WE is accepted |

A write therefore takes three clock periods from its edge to the next accepted operation, and sixteen writes take 960 ns. A write leaves CODE and DONE unchanged. The write access time, from the wordline to the later stored node at 90 % or 10 % of VDD, is 21.1 to 24.4 ns over the five corners (access bench, extracted column and wordline array, CI run of commit b3e1bde). The function bench writes a checkerboard and its inverse through the sequencer and reads every row back without error at every corner (same run).

### Clock, inputs and reset

The conversion timing assumes a 50 MHz clock. The sequencer's testbench also passes with a high time of 35 % and 65 % of the period, but only the RTL was run at those duty cycles. You may stop CLK only while READY is high and START and WE stay low. Every analog control then holds its idle level: wordlines low, precharge on, sampling switches closed and the DAC at VREF. The readback bench holds CLK low there for 2 us and reads every weight back afterwards. Stopping the clock anywhere else can leave wordlines high with no precharge and erase the active weights.

The routed sar_control is timed with its inputs (RST_N included) arriving 0.5 to 6.0 ns after a rising edge of CLK, and its outputs settled 4.0 ns before the next one, with a 5 % derate at the slow and fast Liberty corners. It meets them with 1.920 ns of setup slack and 0.218 ns of hold slack (flow, CI run of commit b3e1bde). Release RST_N inside the same input window, because its release must meet recovery to both clock edges. The whole-circuit benches drive every input through 1 kohm with 150 ps edges and change it at the falling edge before the rising edge that samples it.

## Driving VWL and VREF

Drive VWL and VREF from quiet DC sources. Every bench drives each through a source impedance of 200 ohm, and every figure in this datasheet assumes it. A different impedance was not simulated. Each pin is decoupled on chip:

| Pin | Level | On-chip decoupling | Time constant with 200 ohm |
|---|---|---|---|
| VWL | 0.85 V | about 4 pF of nfet_01v8 gate (five 10 x 10 um devices in the wordline array) | 0.8 ns |
| VREF | 0.421 V | 2.44 pF of cap_mim_m3_1 (three 20 x 20 um plates in the DAC) | 0.49 ns |

VWL sets the cell read current and so the LSB. It is loaded mainly at the C0 rising edge, when the selected wordlines draw their gate charge. With every input active VWL delivers 0.93 pC per conversion on average (3.9 uW at 5 M conversions per second, power bench, extracted column and wordline array, CI run of commit b3e1bde). The wordlines rise while precharge still holds the lines, so VWL recovers before evaluation starts. At the start of evaluation VWL is 0.04 to 0.14 mV below its level (dotproduct bench, every corner, same run). The local wordline rail is switched to VDD only during writes. With WRITE low and every wordline low, VWL stays within 0.0006 % of its source level, so the rail switch does not pull on it (rail bench, every corner, extracted wordline array, same run). Only VWL = 0.85 V was characterised.

VREF scales the DAC. One LSB is the typical-corner differential bitline step per count, and VREF is set so that one DAC unit equals it, which gives VREF = LSB x C(top) / Cu, where C(top) is the held top-plate node and Cu the unit capacitor. The lsb bench at tt on the extracted column and wordline array strobes the comparator as a conversion does, takes the DAC unit of both halves after a strobe and runs at reltol 1e-4. It gives an LSB of 22.53 mV, a DAC unit of 22.53 mV at VREF = 0.421 V and 0.421 V for VREF (CI run of commit b3e1bde). The cdac bench, with the comparator on the top plates, gives C(top) as 18.22 Cu at tt, with Cu = 28.7 fF (`signoff sim signoff/sylmac.toml cdac --corner tt` at commit d577cb0, schematic). VREF is set from the lsb bench's DAC unit, because that bench takes it after a strobe as a conversion does. The LSB and VREF that the benches use agree with the lsb bench within +0.006 % and -0.008 %, against a project limit of 2 %. No trim is applied, so a VREF error moves the code gain by the same fraction the other way (a VREF 1 % high gives a gain about 1 % low).

## Corners

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss | slow | 1.62 V | -40 C | high |
| ff | fast | 1.98 V | 85 C | low |
| sf | fast nfet, slow pfet | 1.98 V | 85 C | typical |
| fs | slow nfet, fast pfet | 1.62 V | -40 C | typical |

The conversion time is also run at ss with 85 C.

## Electrical characteristics

Every figure below comes from the CI run of commit b3e1bde (`signoff run signoff/sylmac.toml` and `signoff run signoff/column.toml` inside the CI check), unless the row says otherwise. "Extracted" means the whole circuit with the column and the wordline array simulated from their extracted layouts and every other block from its schematic, with estimated wire loads between them. Transistors are the kit's, without mismatch unless samples are named. The benches that judge only codes (dotproduct, function and ripple) run at ngspice's reltol of 1e-3, while sign_mismatch, latency, lsb and the comparator's offset run use 1e-4. The model rows come from the model bench in the same run (tt, ss and fs) and from `make model-report` at commit fb1ed5a (every corner, the same circuit). The model draws each die's DAC plate errors from the kit's MIM mismatch, and its sign margin counts the mismatch of the plates switched before each decision.

| Parameter | Limit | Figure | Corners | Netlist | Run |
|---|---|---|---|---|---|
| Largest code error, \|code - min(s, 15)\| over the 33 values | at most 1 code | 1 (s = -16, -14, -12, -11, -10, -8, -6, -4, -2, 0, +2, +6 and +8 read one high) | tt | extracted | CI, b3e1bde |
| Nonzero values with the wrong sign | 0 | 0 | all five | extracted | CI, b3e1bde |
| Steps of s where the code falls | 0 | 0 | all five | extracted | CI, b3e1bde |
| Code of s = 0 | none | +1 (tt), -1 (ff), 0 (ss, sf and fs) | all five | extracted | CI, b3e1bde |
| Bit errors, write and read back of every row | 0 | 0 | all five | extracted | CI, b3e1bde |
| Stored bits flipped with all sixteen wordlines on | 0 | 0 in 60 samples, lowest stored-high node 1.77 V (ff) and 1.47 V (ss) | ff and ss, 30 mismatch samples each | extracted | CI, b3e1bde |
| The same on the drawn column and wordline array alone, with the lowest wordline at the start of evaluation and the lowest line | 0, at least 0.99 VWL, above VWL | 0 in 60 samples, 0.99896 VWL (ss), 396 mV above VWL (ss), 523 mV (ff) and 135 mV at ff, 1.62 V, 85 C (nominal die) | ff and ss, 30 mismatch samples each | extracted column and wordline array | CI, b3e1bde |
| Shift of the sampled difference by 100 mVpp 20 MHz square ripple on VDD, s = 0 | at most 0.5 LSB | 0.002 LSB at tt, at most 0.010 LSB at every corner | all five | extracted | CI, b3e1bde |
| The same at s = +8 and -8 | at most 1 LSB | 0.022 and 0.022 LSB at tt, at most 0.030 LSB at every corner | all five | extracted | CI, b3e1bde |
| Evaluation plus conversion, every decision resolved on the comparator's latch nodes | at most 200 ns | 149.9 ns | ss at -40 C and 85 C | extracted | CI, b3e1bde |
| Analog power at 5 M conversions per second, every input active | at most 50 uW | 34.1 uW | tt | extracted | CI, b3e1bde |
| Energy per conversion, every input active | at most 8 pJ (project) | 6.82 pJ | tt | extracted | CI, b3e1bde |
| Comparator energy per conversion | at most 1 pJ (project) | 1.43 pJ, not met | tt | extracted | CI, b3e1bde |
| Standby current, clock stopped in idle | at most 5 uA | 1.74 uA (VDD 1.67, VDDL 0.09 uA), sar_control as its synthesized kit cells on the kit's SPICE models (see Not characterised) | ff | extracted, synthesized logic | CI, b3e1bde |
| Rows read back wrong after a 2 us clock stop | 0 | 0 | ff | extracted, sar_control through d_cosim | CI, b3e1bde |
| Sign of s = +1 and -1 from one row, with mismatch | 0 values | 0 in 30 samples at each corner, smallest input 8.32 mV (ss) and 9.21 mV (fs) | fs and ss, 30 mismatch samples each | extracted | CI, b3e1bde |
| Comparator offset sigma at the sign decision and at the last one | none | 1.13 to 1.23 mV and 1.08 to 1.20 mV, mean 0.10 to 0.13 mV, history error -0.35 to +0.37 mV | tt, ss and fs, 30 comparators | comparator schematic on capacitor pairs | CI, b3e1bde |
| Single-row read static noise margin | at least 200 mV (stretch) | 647 mV | ss | cell schematic | CI, b3e1bde |
| Read access, wordline to a 50 mV split, one row | none | 55 to 123 ns | all five | extracted | CI, b3e1bde |
| Write access, wordline to the later stored node at 90 % or 10 % of VDD | none | 21.1 to 24.4 ns | all five | extracted | CI, b3e1bde |
| Typical LSB, differential bitline step per count | none | 22.53 mV | tt | extracted | CI, b3e1bde |
| Model against transistors, V(BLB) - V(BL) over the 33 values | at most 0.5 LSB | 0.116 LSB | tt | model against extracted | CI, b3e1bde |
| Margin of s = +1 and -1, one active row, less mean and history error, over the random sigma | at least 5 sigma (project) | 7.42 at ss and 7.74 at fs | ss and fs | model | CI, b3e1bde |
| Codes exact and within one code, 2000 random patterns with mismatch | none | 99.95 % and 100 % at tt; 26.7 to 51.5 % and 74.2 to 94.2 % at the other corners | all five | model | model report, fb1ed5a |
| Gain error against the typical DAC unit | none | +1.0 % at tt, -31.7 % (ss) to +43.4 % (ff) | all five | model | model report, fb1ed5a |
| Sign-error rate at s = +1 and -1, one active row, 2000 draws each | none | 0 at every corner | all five | model | model report, fb1ed5a |

The limits are the specification's, except the rows marked project and the sign and read-back rows, which the project added, and the rows reported without a limit. The ripple limits bind at tt and are stretch rows at the other corners. The sign row under mismatch holds every sample, and the model's margin meets the project's rule of five sigma at ss and fs, the corners of lowest gain. The comparator's 1.43 pJ misses its project budget of 1 pJ, while the conversion as a whole meets its 8 pJ. That row is pending, with three recorded attempts to reach the budget (Comparator attempts 4, 5 and 6).

![Differential bitline voltage against s, model and extracted column](figures/bitline_vs_s.png)

*V(BLB) - V(BL) against s at tt, model and extracted column, and their difference in typical LSB. Model bench in `signoff run signoff/sylmac.toml` at commit 9150b16.*

![Code-error histograms of the model](figures/code_error_histogram.png)

*Code error of the model over 2000 seeded random patterns with mismatch at every corner. `make model-report` at commit fb1ed5a.*

## Power

The analog power is what VDD, VWL and VREF deliver while SYLMAC converts back to back at 5 M conversions per second. The power bench runs eight conversions with every input active and a checkerboard of weights, after sixteen writes that lie outside the window. This pattern drew the most of those tried on the schematic with the former comparator (Analog power, Power by pattern). The figures are from tt, extracted column and wordline array, CI run of commit b3e1bde.

| Supply | Blocks | Power |
|---|---|---|
| VDD | cells and their dividers, precharge, write driver, wordline rail switches, sampling switches, DAC switch drivers, comparator | 29.8 uW |
| VWL | wordline drivers and the gate charge of the selected access devices | 3.9 uW |
| VREF | DAC bottom plates | 0.31 uW |
| Analog power | | 34.1 uW, or 6.82 pJ per conversion |

The VDD charge per conversion, counted from the C0 rising edge, shows where the column draws it:

| Phase | Time from C0 rise | VDD charge |
|---|---|---|
| Wordlines up, precharge on | 0 to 10 ns | 0.05 pC |
| Evaluation, selected cells' dividers | 10 to 30 ns | 0.56 pC |
| Load gates recovering after the wordlines fall | 30 to 40 ns | 0.89 pC |
| Precharge, comparator, DAC and sampling switches | 40 to 200 ns | 1.80 pC |

The energy per conversion by block comes from the same bench, with a meter on each block's supply pins in a copy of the top level that `make all` writes:

| Block | Energy per conversion |
|---|---|
| Column (cells and precharge), VDD | 3.24 pJ |
| Comparator, VDD | 1.43 pJ |
| Wordline array, VDD | 1.14 pJ |
| Wordline array, VWL | 0.79 pJ |
| CDAC, sampling switches and write driver, VDD and VREF | 0.22 pJ |
| Total | 6.82 pJ |

The total meets the project's budget of 8 pJ, and the comparator misses its own budget of 1 pJ (Comparator, Energy). The power of VDDL, which feeds sar_control and its buffers, is not part of the analog power. In the same run the interface buffers around the sequencer drew 1.05 pJ per conversion from VDDL, with the sequencer itself in d_cosim. With the clock stopped, the four supplies (VDD, VWL, VREF and VDDL) draw 1.74 uA at ff, with sar_control simulated as its synthesized kit cells (standby bench, same run).

## Not characterised

- ngspice has no periodic noise analysis and its devices are silent in transient. No transistor-level figure above includes noise. The comparator noise of 0.12 to 0.17 mV rms is only an estimate from .noise on its schematic (comparator_noise in the model bench, tt, ss and fs), and the model rows include it.
- No trim is applied. Every error above is untrimmed, and the code gain at corners other than tt is not held to a limit.
- The sign of s = +1 and -1 under mismatch was run on 30 transistor-level samples at fs and at ss. Error rates below one in 30 are left to the model.
- The standby figure rests on the kit's SPICE models, not on its Liberty. The standby bench simulates the synth stage's netlist of sar_control (no clock tree and no resizing) with the same device models and corner as the analog blocks, which draw 95 % of the standby current. At the Liberty's own process, supply and temperature (ff, 1.95 V, 100 C), the kit's SPICE cells leak 21 to 31 times less than sky130_fd_sc_hd__ff_100C_1v95.lib says for dfrtp_1 in each of its twelve states, and 9 and 39 times less for inv_1 (leakage bench, Analog power, Logic leakage), so the two sources disagree in the cells themselves. Which one silicon follows is not known. With the Liberty leakage of the routed block (2.7 uA) in place of the logic's simulated current, the total would be about 4.3 uA, still under the limit.
- The model agrees with the extracted column at every corner within 0.49 LSB (ss is the worst, model bench runs of `make model-report` at commit fb1ed5a), but its code-error and sign-error figures are estimates, as Model, What the model leaves out explains.
- Only the column and the wordline array are drawn. Every other block is a schematic with estimated wire loads, so the area of the whole IP is not known. The column's own disturb row runs the drawn column with the drawn wordline array, with the sampled top plate as an ideal MIM load behind a transmission gate of kit devices.
- The typical LSB of 22.53 mV lies above the 12 to 20 mV that the architecture planned.
- Only VWL = 0.85 V, VREF = 0.421 V, a 200 ohm source impedance and a 50 MHz clock were simulated on transistors. Ripple was applied to VDD only, not to VWL, VREF or VDDL.
- Mismatch was run only where a row asks for it (disturb, sign under mismatch and the comparator's offset run). The code transfer under mismatch is left to the model.

Open items of the sign-off are listed in signoff/pending, and `signoff run signoff/sylmac.toml` prints every row with its status.
