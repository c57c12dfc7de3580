# Comparator

The comparator is a StrongARM latch with an nfet input pair, followed by two inverters and a NOR set-reset latch. Its inputs are the CDAC top plates, which start at VDD and are lowered by the bitline discharge and the DAC to no less than about 1.2 V. An nfet pair keeps its full gate drive at that common mode, where a pfet pair would be off.

While CLK is low, four pfets hold both latch nodes (DECP_N, DECN_N) and both pair drains (XP, XN) at VDD, and the tail is off. No static current flows in this state. When CLK rises, the tail turns on, the pair discharges XP and XN at a rate set by the input difference, and the cross-coupled pairs regenerate once the latch nodes have fallen by about one threshold. The node on the side of the higher input falls to VSS and the other returns to VDD.

Each latch node drives an inverter whose nfet is about eight times stronger than its pfet, so it switches near 0.4 VDD. On a slow decision the losing node dips to about 0.66 VDD (fs, 1.5 mV) and never reaches that threshold, so only one latch input is ever asserted. The inverter outputs are both low during reset, which is the hold state of a NOR latch, so OUTP and OUTN keep the last decision until the next one. The inverters also give the two latch nodes equal, small loads.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP | in | Positive input (TOPP) |
| INN | in | Negative input (TOPN) |
| CLK | in | High to evaluate, low to reset |
| OUTP | out | High after a decision with V(INP) > V(INN) |
| OUTN | out | Complement of OUTP |
| VDD, VSS | supply | 1.62 to 1.98 V |

The outputs are full-swing CMOS and complementary once the first decision has been made. Before that, the latch state is undefined. While the latch flips, the falling output crosses first, so both outputs are briefly low and never both high.

## Sizes

The mismatch figures come from the kit's threshold expression for a single device. Each device of a matched pair is a separate instance.

| Device | Type | W/L (um), fingers | Reason |
|---|---|---|---|
| MN2, MN3 | nfet_01v8 | 20 / 1, 4 | Input pair. Sigma Vt is 0.78 mV per device, 1.1 mV for the pair. |
| MN1 | nfet_01v8 | 0.42 / 0.15 | Weak tail. The pair runs at a small overdrive, so it builds gain before the latch nfets conduct. It also sets the decision time (3.7 ns at ss). |
| MN4, MN5 | nfet_01v8 | 6 / 0.15, 2 | Latch nfets. In this kit a 0.15 um nfet has a threshold about 0.1 V above a 1 um one, which delays the latch and lengthens the integration. Sigma Vt is 5.4 mV, and it reaches the input scaled by 0.2 to 0.45 (see below). |
| MP1, MP2 | pfet_01v8 | 2 / 0.3 | Latch pfets. Sigma Vt is 7.6 mV, and it contributes about 0.1 mV at the input. |
| MP3 to MP6 | pfet_01v8 | 1 / 0.15 | Reset of DECP_N, DECN_N, XP and XN within the low half. Their mismatch contributes about 0.2 mV or less. |
| MN6, MN7 | nfet_01v8 | 1 / 0.15 | Inverter pull-down |
| MP7, MP8 | pfet_01v8 | 0.42 / 0.15 | Weak inverter pull-up, which puts the threshold near 0.4 VDD |
| MN8 to MN11 | nfet_01v8 | 0.42 / 0.15 | NOR latch, minimum size for one gate and 5 fF of wire |
| MP9 to MP12 | pfet_01v8 | 0.84 / 0.15 | NOR latch series pfets, twice the nfet width |

## Offset against common mode

Near VDD the input pair leaves saturation soon after the strobe. Once XP and XN have fallen by about one threshold, the pair's drain-source voltage collapses and the pair acts as two resistors. From then on the latch nfets decide how the tail current splits, so their threshold mismatch reaches the input with little attenuation. The effect was measured by putting a 10 mV source in series with one gate at a time and finding the new trip point. With these sizes, 10 mV on MN4 moves the trip point by 2.2 mV at VDD - 0.15 V and by 4.4 mV at VDD (tt). A stronger tail or a longer MN4 made this worse.

At VDD - 0.12 V, which is where sixteen active rows leave both lines at s = 0, the offset sigma meets the 3 mV budget. At VDD, which is the common mode with no active row, it is 3.4 mV and misses the budget. The offset is untrimmed and adds to every comparison of a conversion in the same way, so it shifts the whole code. Note that the differential kickback residue (below) is a separate, history-dependent error.

## Results

All figures are from the schematic. The block bench ran with `signoff sim signoff/sylmac.toml comparator --corner CORNER`, and each run took 22 to 27 s.

The bench holds the inputs on two 0.47 pF cap_mim_m3_1 capacitors (15.2 x 15.2 um). Their bottom plates are stepped through 50 ohm between strobes, so a comparator sees ten inputs in a row (+s, -s, +b, -b, +s, +b, -s, -b, +s, -s, with s = 1.5 mV and b = 250 mV). Every small input flips the outputs, and two of them follow a large input of the opposite sign. One comparator runs at a 1.25 V common mode and one at VDD. CLK comes from sky130_fd_sc_hd__inv_2 driven with 150 ps edges at 50 MHz, and each output is loaded with one sky130_fd_sc_hd__buf_1 input and 5 fF.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| decision_ns, CLK 50 % to output 50 %, worst small input | 2.32 | 3.66 | 1.70 | 1.92 | 3.12 |
| errors, strobes latched with the wrong sign (of 20) | 0 | 0 | 0 | 0 | 0 |
| small_input_mv, smallest small input delivered | 1.57 | 1.57 | 1.53 | 1.57 | 1.54 |
| kickback_mv, largest differential disturbance | 61.4 | 56.4 | 65.7 | 60.7 | 61.7 |
| kickback_small_mv, same during small-input evaluation | 6.2 | 2.0 | 12.6 | 9.4 | 3.1 |
| kickback_cm_mv, largest common-mode disturbance | 283 | 210 | 366 | 336 | 228 |
| kickback_residue_mv, differential change left at the next input step | 3.36 | 3.38 | 3.71 | 3.48 | 3.33 |
| idle_ua, supply current 90 to 110 ns after the last strobe, CLK low | 0.030 | 0.027 | 0.077 | 0.034 | 0.027 |

Decision time is within 5 ns at fs with 1.9 ns of margin. The crossings of the specification's ranges also gave errors = 0, with decision_ns of 3.98 at ss and 85 C, 3.48 at fs and 85 C, 2.40 at ff and 1.62 V, 2.56 at sf, 1.62 V and -40 C, and 2.28 at ss and 1.98 V (`--at temp=85`, `--at vdd=1.62` and so on).

Most of the kickback is common-mode. When the tail turns on, the pair's channel charge is drawn from the top plates, and it returns at reset. A large input leaves one pair device more strongly on, so during that strobe the difference moves by up to 62 mV (about 45 mV held until reset). For a 1.5 mV input the differential disturbance grows only after the latch has regenerated. What remains at the next input step (kickback_residue_mv) is about 1.3 % of the previous input. It follows the floating tail node, which recharges through the pair for many nanoseconds after reset. In a SAR sequence each input is about half the previous one, so the residue stays near 3 % of the input being compared.

The idle current is an upper bound, because it is still falling slowly in the averaging window while the floating tail node charges through the pair.

### Offset

`signoff sim signoff/sylmac.toml comparator --corner tt --samples 30 -j 1` ran 30 mismatch samples in 11.5 minutes. In each sample, two comparators with inputs held through 10 kohm and 0.47 pF find their trip point by an 8-step binary search over +-20 mV (0.16 mV resolution), one strobe per step.

| Figure | Common mode | Mean | Sigma | Range |
|---|---|---|---|---|
| offset_mv | VDD - 0.12 V | 0.13 mV | 2.48 mV | -4.04 to 5.02 mV |
| offset_vdd_mv | VDD | -0.22 mV | 3.43 mV | -9.82 to 7.05 mV |

With mismatch on, errors and decision_ns in the sample runs count the +-1.5 mV strobes that fall inside the offset, so they are not meaningful there.

### Offset where the conversion decides

The offset run (benches/blocks/comparator_offset.sp, written by make_comparator_offset.py) holds 30 comparators, each on its own pair of 0.47 pF cap_mim_m3_1 capacitors whose bottom plates are switched by kit nfets, as the DAC's are. A strobe with about 160 mV of either sign comes 20 ns before each measuring strobe, and an 8-step binary search over +-16 mV (0.125 mV resolution) finds every trip point at VDD, the common mode of the sign decision, and at VDD - 0.16 V, that of the last decision. The offset is the mean of the two trip points of a comparator, and its history error half their difference. The model bench runs the deck at every corner where it runs and takes its figures for the sign margin. The figures below are from the model bench in the CI run of commit bbd96e9 (`signoff run signoff/sylmac.toml`, schematic comparator, 30 comparators at each corner).

| Figure | tt | ss | fs |
|---|---|---|---|
| offset sigma at VDD | 3.83 mV | 4.30 mV | 3.78 mV |
| offset mean at VDD | -0.56 mV | -0.61 mV | -0.57 mV |
| history error at VDD | -0.37 mV | -0.34 mV | -0.37 mV |
| offset sigma at VDD - 0.16 V | 2.68 mV | 2.45 mV | 2.34 mV |
| offset mean at VDD - 0.16 V | -0.52 mV | -0.48 mV | -0.45 mV |
| history error at VDD - 0.16 V | -0.35 mV | -0.35 mV | -0.37 mV |

The mean and the history error together stay within 1 mV at both common modes and all three corners, but the sigma misses the 1.0 mV budget by a factor of 2.3 to 4.3, so the model's sign margin is 2.17 sigma at ss and 2.66 at fs against the rule of 5. Note that the mean of 30 comparators carries a sampling error of about a sixth of the sigma. The offset sigma at VDD is set by the latch nfets, as the section above explains. The search lets its time steps grow to 0.2 ns. With steps held to 20 ps the same deck gave sigmas 2 to 7 % lower (3.58, 4.08 and 3.72 mV at VDD, model bench at commit 8cde38c) and took about 2.7 times the CPU time, so the figures above err on the high side.

### Sign margin

The offset of a comparison at the highest common mode decides the sign of single-row reads. With one active row both lines stay within about 12 mV of VDD, so s = -1 is decided by the sign comparison in C3 at the offset of the VDD row above. s = +1 is decided by the last comparison in C7, after the DAC has lowered both plates by about 0.16 V, where the offset is that of the VDD - 0.12 V row. The capacitor DAC places the sign threshold a quarter LSB and the later thresholds three quarters of an LSB below a whole count, so both values lie (g - 0.25) LSB from their thresholds, where g is the code gain of the corner (0.68 at fs and 0.69 at ss).

The sign_mismatch bench writes +1 to row 0 and -1 to row 1 and converts each row alone through the whole circuit. Besides the sign errors, it prints the smallest |V(TOPP) - V(TOPN)| just before any strobe of each conversion, which is the margin before the comparator's own offset. The margin in sigma is taken against the offset rows above (tt, 30 samples), because the comparator offset was not sampled at fs or ss.

The first table is from the schematic with the first cell and estimated wire loads, made with `signoff sim signoff/sylmac.toml sign_mismatch --corner CORNER --samples N -j 2` (N = 0 for the nominal run, 16 for the mismatch run).

| Figure | fs | ss |
|---|---|---|
| sign errors, 16 samples | 0 | 0 |
| input of s = -1 at the sign decision, nominal | 9.63 mV | 8.55 mV |
| input of s = +1 at the last decision, nominal | 8.71 mV | 8.05 mV |
| margin of s = -1 against 3.43 mV, nominal | 2.8 sigma | 2.5 sigma |
| margin of s = +1 against 2.48 mV, nominal | 3.5 sigma | 3.2 sigma |
| smallest input of s = -1, 16 samples | 9.10 mV (2.7 sigma) | 8.10 mV (2.4 sigma) |
| smallest input of s = +1, 16 samples | 8.17 mV (3.3 sigma) | 7.65 mV (3.1 sigma) |

The second is from the present cell with the column extracted, in the CI run of commit 65ead02 (16 samples at each corner).

| Figure | fs | ss |
|---|---|---|
| sign errors, 16 samples | 1 (sample 14) | 1 (sample 14) |
| input of s = -1 at the sign decision, 16 samples | 9.51 to 10.64 mV (2.8 to 3.1 sigma) | 8.39 to 9.34 mV (2.4 to 2.7 sigma) |
| input of s = +1 at the last decision, 16 samples | 8.83 to 9.49 mV (3.6 to 3.8 sigma) | 7.97 to 8.60 mV (3.2 to 3.5 sigma) |

The sample inputs include the mismatch of the cells and the capacitors, and the comparator offset comes on top. Sample 14 reads s = -1 as 0 at both corners, so its comparator offset at the sign decision exceeds 9.9 mV at fs. A smaller first offset of 0.15 unit raised that input to more than 11.7 mV and sample 14 still failed, so the row stands on the pending list with its three attempts recorded. The mismatch draws follow the order of the devices in the netlist, so a sample of the extracted column is not the same die as the sample of the same number on the schematic.

With a single offset of half an LSB the same bench at fs, 16 samples, gave smallest inputs of 3.48 to 4.53 mV (about 1.1 sigma) and read s = -1 as code 0 in samples 2 and 14.

With the enable devices of the write driver next to the lines and VREF at 0.448 V, sign_mismatch reads every sample right at both corners with 30 samples (CI run of commit bbd96e9, column and wordline array extracted).

| Figure | fs | ss |
|---|---|---|
| sign errors, 30 samples | 0 | 0 |
| input of s = -1 at the sign decision | 9.12 to 10.22 mV | 7.87 to 8.95 mV |
| input of s = +1 at the last decision | 8.36 to 9.60 mV | 7.64 to 8.66 mV |

Against the offset run above the smallest inputs of s = -1 are only 2.4 (fs) and 1.8 (ss) times the comparator's offset sigma at VDD, so 30 samples holding does not show the five-sigma margin, and a larger sample count would find failures.

### Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise is an estimate. The deck (comparator_noise.sp) freezes the pair where integration starts (CLK high, latch nodes at VDD, XP and XN held 0.3 V below VDD by sources that carry the drain currents). A .noise analysis gives the input-referred density from the differential drain current. A free comparator in the same deck gives the integration time, from CLK rising to DECP_N falling by 0.4 V. The density is weighted by the sinc squared of an integrate-and-dump of that length and integrated from 1 MHz to 100 GHz. Noise below 1 MHz changes more slowly than a conversion and is counted with the offset.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| integration_ns | 0.97 | 1.51 | 0.67 | 0.71 | 1.44 |
| noise_uv_rms | 207 | 152 | 264 | 260 | 154 |

The noise stays within the 0.5 mV rms budget at every corner. The common mode is VDD - 0.12 V. The deck is not listed in signoff/sylmac.toml, so these figures were run with `signoff sim` through a configuration that includes signoff/sylmac.toml and adds the bench comparator_noise. Each run took about 2 s.

## Energy

The power bench charges each block at its source (see Analog power). At tt with every input active the comparator takes 3.21 pJ per conversion of the 8.64 pJ (CI run of commit bbd96e9), against a budget of 1 pJ, mostly the input pair's channel charge drawn at each strobe and returned at each reset. The rows comparator_energy and conversion_energy are pending.

## Double-tail trials

A double-tail comparator was tried as the successor, with an nfet pair of 30 um2 per device whose common source is clocked onto a tail capacitor, every internal node reset to a rail, and a self-timed latch with low-Vt pfet inputs. It had almost no history (below 0.04 mV of kickback residue, -0.3 mV of history error in the offset run), but its latch starts after only 0.35 V of drain drop, where the first stage's gain is 10 to 15, so the latch's mismatch reached the input as 1.6 to 3.6 mV of sigma. Its charge per strobe was set by the tail capacitor, 1.1 to 1.7 pJ per conversion. In the whole circuit the pair's channel, formed in 0.3 ns at each strobe, pulled the two top plates unequally while the DAC's bottom plates sat on different levels, so s = 0 read -1 at tt, and s = -1 read 0 in 3 of 30 samples at fs and 1 of 30 at ss. The three attempts are recorded in doc/attempts/comparator_1.md to _3.md, and the notes Tail capacitor filled before the drains fall, Latch input threshold against the first stage's drop and Offset in the conversion from the kick at the start of a strobe give the causes. The StrongARM stays, because it holds every sign sample.

