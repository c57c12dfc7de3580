# Comparator

The comparator is a double-tail latch with an nfet input pair, followed by a NOR set-reset latch. Its inputs are the CDAC top plates, which start at VDD and are lowered by the bitline discharge and the DAC to no less than about 1.2 V. An nfet pair keeps its gate drive at that common mode, where a pfet pair would be off.

While CLK is low, every internal node is held at a rail: XP, XN and COMMON at VDD, the tail capacitor (TAIL) at VSS, and the latch nodes DECP and DECN at VSS, with the stacked nodes STACKP and STACKN at VDD. The pair has no gate drive with its source at VDD, so no static current flows in this state, and no node floats from one strobe to the next.

When CLK rises, MN3 connects COMMON to the empty tail capacitor and the pair starts to discharge XP and XN at a rate set by the input difference. The capacitor charges up until COMMON reaches about VCM - Vt, where the pair turns itself off. This bounds the charge per strobe to about C(TAIL) (VCM - Vt) and leaves the pair near threshold at the end, so little channel charge is returned to the top plates at reset. XP and XN fall by 0.8 to 1.0 V before the pair stops, at every corner down to a 1.25 V common mode.

The second stage needs no delayed clock. Its input pfets MP6 and MP7 turn on as XP and XN fall, and the side whose drain falls first raises its DEC node first. The cross-coupled nfets (MN5, MN6) then pull the other DEC node back down, and the cross-coupled pfets (MP4, MP5) cut off its pull-up, so exactly one of DECP and DECN ends high. A high DECP means V(INP) > V(INN). The NOR latch holds OUTP and OUTN through reset, when both DEC nodes are low.

Note that the drains of the pair can't fall below COMMON, so at the VDD common mode their drop is at most the pair's threshold with body effect, about 0.7 V. This is why MP6 and MP7 are low-threshold pfets (see the note Latch input threshold against the first stage's drop). The local inverter (MP8, MN9) gives CLK_N for the two low-side resets, so that TAIL, DECP and DECN are released when CLK rises.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP | in | Positive input (TOPP) |
| INN | in | Negative input (TOPN) |
| CLK | in | High to evaluate, low to reset |
| OUTP | out | High after a decision with V(INP) > V(INN) |
| OUTN | out | Complement of OUTP |
| VDD, VSS | supply | 1.62 to 1.98 V |

The outputs are full-swing CMOS and complementary once the first decision has been made. Before that, the latch state is undefined. DECP and DECN, the inputs of the NOR latch, are both low in reset and exactly one of them goes high on a resolved strobe.

## Sizes

The mismatch figures for the pair come from the kit's threshold expression for a single device (0.78 mV at 20 um2). Each device of a matched pair is a separate instance.

| Device | Type | W/L (um), fingers | Reason |
|---|---|---|---|
| MN1, MN2 | nfet_01v8 | 20 / 1.5, 4 | Input pair, 30 um2 each. Sigma Vt is about 0.64 mV per device, 0.9 mV for the pair. A 10/3 pair of the same area ran at a higher current density and gave a lower first-stage gain (Comparator attempt 2). |
| MN3 | nfet_01v8 | 1 / 0.15 | Tail switch. A weaker one (0.42 wide, 0.3 to 2 long) lets the reset charge of COMMON fill the tail capacitor before the drains fall, and fails at ss with a 1.2 V common mode. |
| XC1 | cap_mim_m3_1 | 8.5 x 8.5 | Tail capacitor, about 150 fF. Sized so that XP and XN still fall by about 0.9 V at ss with a 1.2 V common mode. It sets most of the charge per strobe. |
| MN4 | nfet_01v8 | 0.42 / 0.15 | Empties the tail capacitor in reset |
| MP1, MP2 | pfet_01v8 | 1 / 0.15 | Reset of XP and XN |
| MP3 | pfet_01v8 | 0.42 / 0.15 | Reset of COMMON, so the pair is off in reset |
| MP6, MP7 | pfet_01v8_lvt | 2 / 0.5 | Latch inputs. The low threshold (0.37 V at tt, 0.62 V at ss) lets them turn on within the drop that the pair gives at the VDD common mode. Their mismatch, divided by the first stage's gain, is the largest part of the offset. |
| MP4, MP5 | pfet_01v8 | 1 / 0.3 | Cross-coupled pull-ups above MP6 and MP7. They cut off the losing side and reset STACKP and STACKN to VDD. |
| MN5, MN6 | nfet_01v8 | 1 / 0.3 | Cross-coupled pull-downs, which regenerate once a DEC node rises |
| MN7, MN8 | nfet_01v8 | 0.42 / 0.15 | Hold DECP and DECN low in reset |
| MP8, MN9 | pfet_01v8, nfet_01v8 | 0.84 / 0.15, 0.42 / 0.15 | Local CLK_N inverter for MN4, MN7 and MN8 |
| MN10 to MN13 | nfet_01v8 | 0.42 / 0.15 | NOR latch, minimum size for one gate and 5 fF of wire |
| MP9 to MP12 | pfet_01v8 | 0.84 / 0.15 | NOR latch series pfets, twice the nfet width |

## Results

All figures are from the schematic of commit eeaaaf3 unless a row says otherwise. The tables give the command of each run. The design misses two of its targets (offset sigma and energy), so three attempts are recorded (Comparator attempt 1 to 3), and the whole circuit shows a systematic error that the block benches don't (see the last section).

| Target | Limit | Result |
|---|---|---|
| Offset sigma at VDD and VDD - 0.16 V, tt, ss, fs | at most 1.0 mV | missed: 1.64 to 3.62 mV (lower bounds where the search clips) |
| Mean offset and history error together | within 1 mV | met: mean at most 0.25 mV and history error at most 0.34 mV, together at most 0.56 mV |
| Noise | at most 0.5 mV rms | met: 194 to 308 uV rms (estimate) |
| Decision at fs (1.62 V, -40 C), 2.3 mV input | within 5 ns | met at VDD (2.33 ns) and VDD - 0.16 V (2.68 ns), 6.45 ns at a 1.25 V common mode and none below about 1.2 V |
| Energy per conversion, tt | at most 1 pJ | missed: 1.66 to 1.68 pJ (tail capacitor) |

### Offset and history

The offset run (comparator_offset) holds 30 comparators, each with its own pair of 0.47 pF cap_mim_m3_1 input capacitors (15.2 x 15.2 um) and its own clock inverter. The top plates are held at the common mode through 10 Mohm, so they keep whatever a strobe leaves on them. Each bottom plate sits on VSTEP or VSS through its own two kit nfets, as in the capacitor DAC. Before every measuring strobe, one bottom plate is switched to VSS for a history strobe, which puts about 160 mV of either sign on the comparator. Each comparator's trip point is then found by a 6-step binary search over +-6 mV (0.19 mV resolution), with one history strobe and one measuring strobe per step, once after a rising and once after a falling history step. The offset is the mean of the two trip points and the history error half their difference, taken as positive when the comparator leans towards the previous decision. The run also prints the charge drawn from VDD by the comparators and their clock inverters over one strobe and its reset.

The deck is written by benches/blocks/make_comparator_offset.py. Many instances in one deck each draw their own mismatch, so a single sample holds 30 comparators. Note that `signoff sim` refuses `--samples 1`, so every figure below comes from `--samples 2` (seeds 1 and 2, 60 comparators), and each range gives the two samples. The search clips trip points beyond 5.9 mV, so the sigma figures above 2.5 mV are lower bounds.

| Figure | tt | ss | fs |
|---|---|---|---|
| offset sigma at VDD (mV) | 3.12 to 3.62 | 3.14 to 3.55 | 1.81 to 1.95 |
| offset sigma at VDD - 0.16 V (mV) | 2.17 to 2.47 | 1.90 to 2.03 | 1.64 to 1.69 |
| offset mean at VDD (mV) | -0.08 to 0.23 | -0.08 to 0.25 | 0.08 to 0.16 |
| offset mean at VDD - 0.16 V (mV) | 0.07 to 0.19 | 0.05 to 0.16 | 0.13 to 0.14 |
| lowest and highest trip at VDD (mV) | -5.91, 5.91 | -5.91, 5.91 | -3.28, 5.53 |
| history error at VDD, mean (mV) | -0.33 to -0.27 | -0.12 | -0.34 to -0.32 |
| history error at VDD - 0.16 V, mean (mV) | -0.34 to -0.32 | -0.23 to -0.21 | -0.34 to -0.33 |
| largest history error of one comparator, at VDD and at VDD - 0.16 V (mV) | 0.47, 0.38 | 0.28, 0.28 | 0.38, 0.38 |
| history step delivered (mV) | 159.8 | 161.0 | 159.2 |
| charge per strobe with clock inverter (fC) | 185.0 to 186.1 | 160.6 to 161.2 | 150.0 to 151.3 |
| energy per conversion (pJ) | 1.66 to 1.68 | 1.30 to 1.31 | 1.22 to 1.23 |
| measuring strobes not settled 9 ns after CLK rose (of 720 in one sample) | 0 | 17 to 28 | 0 to 2 |
| comparators per sample | 30 | 30 | 30 |

Commands: `signoff sim signoff/sylmac.toml comparator_offset --corner CORNER --samples 2 -j 2`. Each command took 14.2 to 14.6 CPU-minutes, about 7.2 per sample (CI time, Comparator offset bench).

The mean offset and the history error are small because every node returns to a rail in reset and the pair ends each strobe near threshold. The sigma is two to four times the pair's own 0.9 mV. The latch starts as soon as XP or XN has fallen by the threshold of MP6 or MP7, about 0.35 V at tt, when the first stage's gain is only about 10 to 15, so the latch's own mismatch still reaches the input (Comparator attempt 3, Why it missed).

### Decision, drop and kickback

A single comparator on two 0.47 pF plates, held through 10 kohm, was strobed with a 2.3 mV input (0.1 LSB). The decision time is taken from CLK at half supply to DECP at half supply, and the drop is the lowest XP during the strobe below VDD.

| Corner | Common mode | Decision (ns) | Drop of XP (V) | Charge per strobe (fC) |
|---|---|---|---|---|
| tt (1.80 V, 27 C) | VDD | 1.61 | 0.87 | 171 |
| tt | VDD - 0.16 V | 1.57 | 0.96 | 158 |
| fs (1.62 V, -40 C) | VDD | 2.33 | 0.82 | 132 |
| fs | VDD - 0.16 V | 2.68 | 0.92 | 127 |
| fs | 1.25 V | 6.45 | 0.72 | 103 |
| fs | 1.17 V | no decision | 0.42 | 81 |
| fs | 1.07 V | no decision | 0.00 | 66 |
| ss (1.62 V, -40 C) | VDD | 4.09 | 0.84 | 146 |
| ss | VDD - 0.16 V | 3.22 | 0.95 | 137 |
| ss | 1.25 V | 5.59 | 1.01 | 115 |
| ss | 1.20 V | 7.79 | 0.89 | 107 |
| ff (1.98 V, 85 C) | VDD | 1.10 | 0.89 | 191 |
| sf (1.98 V, 85 C) | VDD | 1.47 | 0.92 | 203 |

These came from a scratch deck run with `signoff sim` through a configuration that includes signoff/sylmac.toml (not committed). The charge column leaves out the clock inverter. Note that at fs the first stage stops working below about 1.2 V, where the tail capacitor fills before XP falls by the latch threshold, and that at ss with a 1.2 V common mode the decision takes 7.8 ns of the 10 ns half period. The gain of the first stage, taken as the XN - XP difference over the input when XP has fallen by 0.35 V, is 10.4 at tt, 13.2 at fs, 14.5 at ss, 7.5 at ff and 8.6 at sf (VDD common mode).

The block bench (comparator) gave the following, with a 1.5 mV small input and 250 mV large inputs, with `signoff sim signoff/sylmac.toml comparator --corner CORNER`.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| decision_ns, CLK 50 % to output 50 %, worst 1.5 mV input at 1.25 V and at VDD | 5.22 | 7.30 | 4.36 | 3.74 | 8.42 |
| errors, strobes latched with the wrong sign (of 20) | 0 | 0 | 0 | 0 | 0 |
| small_input_mv, smallest small input delivered | 1.61 | 1.63 | 1.59 | 1.62 | 1.61 |
| kickback_mv, largest differential disturbance | 86.6 | 76.9 | 94.1 | 90.5 | 78.6 |
| kickback_small_mv, same during small-input evaluation | 1.36 | 0.84 | 2.47 | 4.31 | 1.59 |
| kickback_cm_mv, largest common-mode disturbance | 94 | 71 | 119 | 120 | 70 |
| kickback_residue_mv, differential change left at the next input step | 0.034 | 0.023 | 0.026 | 0.026 | 0.022 |
| idle_ua, supply current with CLK low | 0.0013 | 0.00002 | 0.19 | 0.0026 | 0.0006 |
| offset_mv and offset_vdd_mv, nominal, 8-step search | 0.02, 0.02 | 0.02, 0.80 | 0.02, 0.02 | -0.13, -0.13 | 0.02, 0.02 |

The decision time of this bench includes the comparator at a 1.25 V common mode, which is the slowest (compare the table above), and is taken at the output of the NOR latch. The kickback residue, which was 3.3 to 3.7 mV with the StrongARM latch, is now below 0.04 mV, because no node floats between strobes. The nominal offset of 0.80 mV at ss and VDD is probably a strobe that had not resolved when the search read it, as in the offset run's unsettled count at ss.

### Noise

The noise deck (comparator_noise) holds a second comparator with CLK high, the tail capacitor at 0.45 V (about half of its final charge) and XP and XN 0.3 V below VDD, so that the held sources carry the drain currents. A .noise analysis gives the input-referred density from the differential drain current, weighted by the sinc squared of an integrate-and-dump whose length is the time from CLK rising to XP falling by 0.4 V in a free comparator. ngspice has no periodic noise analysis, so this is an estimate.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| integration_ns | 0.75 | 1.18 | 0.56 | 0.52 | 1.47 |
| noise_uv_rms | 253 | 210 | 296 | 308 | 194 |

The noise stays within the 0.5 mV rms budget at every corner. The common mode is VDD - 0.12 V.

Command: `signoff sim signoff/sylmac.toml comparator_noise --corner CORNER`.

### Energy

The charge per strobe at tt is 185 to 186 fC from VDD, of which 12 fC goes to the clock inverter, so five strobes take 1.66 to 1.68 pJ per conversion (offset run at tt, the charge of one strobe and its reset with zero input at the VDD common mode). The old StrongARM comparator took 3.23 pJ. Most of the charge is the tail capacitor's, which fills to VCM - Vt (0.93 V at tt) at every strobe and must be large at the slow corners (see the note Tail capacitor filled before the drains fall).

### Effect on the top plates

The pair's gates (30 um2 each) are part of C(top). With the comparator strobed as in a conversion, the lsb bench gives 22.35 mV per count at tt (`signoff sim signoff/sylmac.toml lsb --corner tt`, extracted column), 1.8 % below the typed 22.76 mV, so the typed LSB in the benches' levels include was re-typed to 22.35 mV. The DAC unit at the typed VREF (0.418 V) stays within 0.01 % of the LSB, so VREF was not changed. After the change the same run gives lsb_typed 0.006 % and vref_typed 0.006 % (32 s of CPU time).

### In the whole circuit

| Run | Result |
|---|---|
| `signoff sim signoff/sylmac.toml dotproduct --corner tt` (extracted column, schematic blocks) | code_error 1, sign 0, monotonic 0. Codes: -16 reads -15, -4 reads -3, -2 reads -1, 0 reads -1, and +5, +6, +7, +9, +10, +11, +13 and +14 read one high. 270 s. |
| `signoff sim signoff/sylmac.toml sign_mismatch --corner fs --samples 30 -j 1` | 3 of 30 samples read s = -1 as 0 (samples 9, 20 and 30, with 10.4, 10.2 and 10.6 mV at the sign decision). Smallest input 9.20 to 10.31 mV, s = +1 9.20 to 12.62 mV, s = -1 9.63 to 10.87 mV. 534 s. |
| `signoff sim signoff/sylmac.toml sign_mismatch --corner ss --samples 30 -j 1` | 1 of 30 samples (18) reads s = -1 as 0, with 8.48 mV at the sign decision. Smallest input 8.39 to 9.15 mV, s = +1 8.39 to 9.15 mV, s = -1 8.39 to 9.52 mV. 555 s. |
| `signoff sim signoff/sylmac.toml dotproduct --corner fs` | sign 0, monotonic 0. Codes follow a gain of about 0.75 (s = +16 reads 12, s = -16 reads -12), as expected at fs, and s = 0 reads 0. 282 s. |
| `signoff sim signoff/sylmac.toml latency --corner ss -j 1` | conversion_time 149.87 ns at -40 C and 149.88 ns at 85 C, every decision resolved before it was latched. 139 s. |
| `signoff sim signoff/sylmac.toml model --corner tt` | offset_sigma_mv 1.89 (the model's own ramp deck, 24 comparators at VDD - 0.12 V with ideal sources), sign_margin_sigma 9.05, model_agreement 0.119 LSB. 213 s. |

The dotproduct run at tt and the sign_mismatch runs were made before the typed LSB was changed, which none of their figures uses; the others ran after it (commit 7e1ad6f). The codes off by one and the sign errors at fs come from an error that only the whole circuit shows. At the start of each strobe the pair's channel forms within about 0.3 ns and draws charge from both top plates, and because the DAC holds the two sides' bottom plates on VREF and VSS in different proportions, the plates don't move alike. The difference jumps by up to 18 mV and recovers within about a nanosecond, while the first stage integrates. In the sweep at tt, s = 0 was decided as negative with +6.8 mV on the plates, and the last decision of s = +12 as positive with -6.5 mV (see the note Offset in the conversion from the kick at the start of a strobe). The offset run's bottom plates are switched alike, so it doesn't show this error.

## Planted fault

The fault comparator_pair_width drops a zero from the pair's width in the schematic (MN1 and MN2 become 2/1.5 with four fingers). On a copy of the tree at commit 7e1ad6f with the patch applied and `make netlists` run, `signoff sim signoff/sylmac.toml model --corner tt` gave an offset_sigma_mv of 10.73 and a sign_margin_sigma of 1.76, so model_sign_margin (at least 3) fails. The clean tree gave 1.89 and 9.05 in the same run conditions. The fault's other corner (ss) was not run.
