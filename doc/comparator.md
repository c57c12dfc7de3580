# Comparator

The comparator is a double-tail latch. Its first stage is an nfet input pair that integrates the input onto its own drains, and its second stage is a latch whose low-threshold pfet inputs start it once the drains have fallen far enough. The first stage then has a gain of about 9 to 14, so the latch's own mismatch reaches the input divided by that gain, and the offset is set by the input pair and the latch's inputs in nearly equal parts. The inputs are the CDAC top plates, which start at VDD and sit no lower than about 1.32 V during a conversion at ss.

While CLK is low, XP, XN and the pair's common source (COMMON) are held at VDD, DECP and DECN at VSS, the tail capacitor is empty and the latch is cut off from VDD by its header. Both input devices are off, so no static current flows and the inputs hold no channel charge. When CLK rises, the tail gate rises slowly and connects COMMON to the empty tail capacitor through a weak switch. The pair draws its charge from XP and XN at a rate set by the input, and the drain that falls faster turns on its low-threshold latch input first, which lifts its DEC node. The cross-coupled devices then regenerate, so that one DEC node ends at VDD and the other at VSS. Either DEC node pulls the tail gate down as it rises, which stops the first stage once the latch has decided. DECP and DECN set and reset a NOR latch, which holds OUTP and OUTN through the low half.

COMMON is reset to VDD at every strobe, so that each strobe starts from the same state whatever the one before it decided. Left floating, COMMON stayed about half a volt low after a large input, and the device on the higher plate kept the channel charge that the strobe had taken from that plate (note Floating common source leaves a strobe's channel charge on the plates). The reset costs the pair's channel charge at every strobe, which is most of the energy miss below.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP | in | Positive input (TOPP) |
| INN | in | Negative input (TOPN) |
| CLK | in | High to evaluate, low to reset |
| OUTP | out | High after a decision with V(INP) > V(INN) |
| OUTN | out | Complement of OUTP |
| VDD, VSS | supply | 1.62 to 1.98 V |

The outputs are full-swing CMOS and complementary once the first decision has been made. Before that, the NOR latch's state is undefined. DECP and DECN are the latch nodes that the latency bench probes, and exactly one of them is high after every resolved strobe.

## Sizes

Each device of a matched pair is a separate instance. The sigma Vt is the kit's slope over the square root of W L, with the kit's geometry factor for nfet_01v8 (1.01 for the input pair, 1.73 for MN5 and MN6).

| Device | Type | W/L (um), fingers | Reason |
|---|---|---|---|
| MN1, MN2 | nfet_01v8 | 20 / 1.5, 4 | Input pair, 30 um2 each, sigma Vt 0.62 mV. It runs in weak inversion, where its gain per volt of drop is highest. |
| MN3 | nfet_01v8 | 0.42 / 0.5 | Weak tail switch, so that COMMON falls from VDD slowly and the pair draws its channel charge slowly and alike from both plates |
| MP16 | pfet_01v8 | 0.42 / 0.15 | Reset of COMMON to VDD |
| XC1 | cap_mim_m3_1 | 10 x 10 | Tail capacitor, about 210 fF. It must take COMMON's reset charge as well as the drains' and still decide 2.3 mV at ss at the conversion's lowest common mode of 1.32 V. |
| MP13, MP14, MP3 | pfet_01v8 | 0.42 / 0.15 | Tail gate pull-up, three in series for a slow rise (0.2 to 0.3 ns to half supply) |
| MN14, MN15, MN16 | nfet_01v8 | 0.42 / 0.15 | Tail gate pull-down by CLK_N, DECP or DECN, which stops the first stage once the latch has decided |
| MP1, MP2 | pfet_01v8 | 1 / 0.15 | Reset of XP and XN |
| MN4 | nfet_01v8 | 0.42 / 0.15 | Empties the tail capacitor |
| MP15 | pfet_01v8 | 2 / 0.15 | Latch header, off in the low half, because the low-threshold inputs leak about 3 uA at ff with zero gate drive |
| MP4, MP5 | pfet_01v8 | 2 / 0.15 | Cross-coupled pfets that cut the losing side off |
| MP6, MP7 | pfet_01v8_lvt | 8 / 0.35, 2 | Latch inputs. The low threshold starts the latch within the pair's drop at the VDD common mode, and 2.8 um2 gives 6.5 mV of sigma Vt. |
| MN5, MN6 | nfet_01v8 | 1 / 0.3 | Cross-coupled nfets that regenerate once a DEC node rises |
| MN7, MN8 | nfet_01v8 | 0.42 / 0.15 | Hold DECP and DECN low in reset |
| MP8, MN9 | pfet, nfet | 0.84, 0.42 / 0.15 | Local CLK_N |
| MP9 to MP12 | pfet_01v8 | 0.42 / 0.15 | NOR latch series pfets at minimum width, which halves the charge of an output flip |
| MN10 to MN13 | nfet_01v8 | 0.42 / 0.15 | NOR latch pull-downs |

## Offset budget

The offset of the comparator is the input pair's threshold mismatch, plus the latch's own mismatch divided by the first stage's gain when the latch starts. Each device's referral factor is the shift of the trip point for 10 mV in series with its gate, found on one comparator without mismatch by a 12-step binary search over +-16 mV, one strobe per step, with the inputs held through 1 kohm and 0.47 pF (scratch deck on the comparator of commit 5d9fadd, not committed, reltol 1e-4). A pair's contribution is the square root of two times one device's sigma Vt times its factor. MP6's factor is the inverse of the first stage's gain at the latch's start.

| Device pair | Sigma Vt | Factor at VDD, tt / ss / fs / sf / ff | Contribution at VDD, tt / ss / fs / sf / ff (mV) |
|---|---|---|---|
| MN1, MN2 (input pair) | 0.62 mV | 1.00 / 1.00 / 1.00 / 0.99 / 1.00 | 0.88 at every corner |
| MP6, MP7 (latch inputs) | 6.51 mV | 0.077 / 0.072 / 0.059 / 0.116 / 0.101 | 0.71 / 0.66 / 0.55 / 1.07 / 0.93 |
| MP4, MP5 (cross-coupled pfets) | 10.7 mV | 0.011 / 0.016 / 0.011 / 0.008 / 0.016 | 0.17 / 0.24 / 0.17 / 0.12 / 0.24 |
| MN5, MN6 (cross-coupled nfets) | 10.6 mV | 0.012 / 0.003 / 0.004 / 0.023 / 0.025 | 0.18 / 0.05 / 0.06 / 0.35 / 0.38 |
| Root-sum-square | | | 1.15 / 1.12 / 1.05 / 1.43 / 1.35 |

At VDD - 0.16 V, the common mode of the last decision, the sums are 1.09, 1.02, 1.04, 1.21 and 1.33 mV. The reset devices, the tail gate and the NOR latch gave factors below 0.003. The sigma Vt of pfet_01v8_lvt uses the slope of the models that signoff loads (10.89 mV um), and that of nfet_01v8 includes the kit's geometry factor (1.73 for MN5 and MN6 at 1/0.3).

The gain at the latch's start is 13 to 17 at tt, ss and fs, where the low-threshold pfets start the latch after a drop of 0.4 to 0.6 V. At sf and ff the pair's threshold is lowest, so the drains have the least room before the pair leaves saturation, while the slow or hot low-threshold pfet needs the same drop. The gain falls to 9 to 10 there, the budget by device gives 1.35 to 1.43 mV, and the offset run 1.43 to 1.86 mV (Offset at sf and ff), against 1.3 mV. Those corners have a code gain of about 1.4, so the sign margin there is large (Sign margin below).

## Offset where the conversion decides

The offset run (benches/blocks/comparator_offset.sp, written by make_comparator_offset.py) holds 30 comparators, each on its own pair of 0.47 pF cap_mim_m3_1 capacitors whose bottom plates are switched by kit nfets of 3.4 um, the conductance of the DAC's six switches each on its own group. A strobe with about 160 mV of either sign comes 20 ns before each measuring strobe, and an 8-step binary search over +-16 mV (0.125 mV resolution) finds every trip point. At VDD, the common mode of the sign decision, both bottom plates are back on VSTEP for the measuring strobe, as the DAC's are at the sign decision. At VDD - 0.16 V, that of the last decision, the side that was higher for the history strobe steps down after it and keeps its bottom plate on VSS, as the DAC's does after each decision, while the other stays on VSTEP. A kick that depends on the DAC's state therefore shows as history error there. The trip point is taken as the plate difference that the measuring strobe saw, with each pair's own step from a run without strobes. The offset is the mean of the two trip points of a comparator, and its history error half their difference. The deck runs at reltol 1e-4 (note Floating top plates at the default tolerance).

The figures below come from the model bench, which runs the deck at tt, ss and fs, in `signoff run signoff/sylmac.toml` at commit 9150b16 (30 comparators at each corner).

| Figure | tt | ss | fs |
|---|---|---|---|
| offset sigma at VDD | 1.23 mV | 1.13 mV | 1.13 mV |
| offset mean at VDD | 0.11 mV | 0.11 mV | 0.12 mV |
| history error at VDD | -0.34 mV | -0.33 mV | -0.35 mV |
| offset sigma at VDD - 0.16 V | 1.20 mV | 1.08 mV | 1.12 mV |
| offset mean at VDD - 0.16 V | 0.10 mV | 0.13 mV | 0.12 mV |
| history error at VDD - 0.16 V, one bottom plate on VSS | +0.37 mV | +0.32 mV | +0.32 mV |
| unsettled strobes of 960 | 0 | 1 | 0 |

The sigma meets the 1.3 mV budget at both common modes and all three corners, within 7 % of the budget by device, and the mean and the history error together stay within 0.47 mV against 1 mV. The sigma of 30 comparators carries a sampling error of about 13 %. The unsettled strobe at ss is one of the search's strobes that fell within a fraction of a millivolt of a trip point.

The StrongARM in the same deck, before the deck ran at reltol 1e-4, gave 3.3 to 4.0 mV of sigma at VDD and a history error of +1.1 mV at VDD - 0.16 V with one bottom plate on VSS, where the deck with both bottom plates alike had read -0.35 mV in the CI run of commit bbd96e9 (`signoff sim signoff/sylmac.toml comparator_offset --corner tt --samples 2 -j 2`, commit d929bde).

## Offset at sf and ff

The same deck at the corners with the lowest first-stage gain, `signoff sim signoff/sylmac.toml comparator_offset --corner C --samples 2 -j 1` at commit fb1ed5a (two samples of 30 comparators each):

| Figure | sf | ff |
|---|---|---|
| offset sigma at VDD | 1.43 and 1.70 mV | 1.52 and 1.86 mV |
| offset sigma at VDD - 0.16 V | 1.31 and 1.53 mV | 1.53 and 1.85 mV |
| offset mean at both common modes | within 0.07 mV | within 0.05 mV |
| history error at VDD and at VDD - 0.16 V | -0.29 and +0.42 mV | -0.33 and +0.44 mV |
| energy per conversion, with the clock inverter, zero input | 1.97 pJ | 1.99 pJ |

The budget of 1.3 mV is missed at both corners, by about as much as the budget by device predicts. The code gain there is about 1.4, so s = +1 and -1 lie about 25 mV from their thresholds and the sign holds with a wide margin (dotproduct and sign rows at every corner).

## Kick through the DAC state

The pair's channel forms at every strobe, and its charge comes from the top plates, whose bottom plates sit on VREF or on VSS through the DAC's switches. A scratch deck (not committed) held one comparator on the real CDAC with the sampling switch, VREF through 200 ohm, and the DAC forced into the states of a conversion, and found the trip point of each state by a 7-step search on the sampled difference at reltol 1e-4, without mismatch.

| State (VDD common mode, tt) | Trip point |
|---|---|
| Sign decision, only the offset plate moved | -0.73 mV |
| Second decision after P (P bit-3 group on VSS) | -3.42 mV |
| Second decision after N (N bit-3 group on VSS) | +2.58 mV |
| Last decision of s = 0 and s = +1 | -1.56 mV |
| Last decision of s = -1 | +0.73 mV |

After the bit-3 step the comparator leans towards repeating its previous decision by 2.6 to 3.4 mV, which falls on the code boundaries near s = +-7 and +-8 and not on the sign. The sign decision of s = -1 loses 0.73 mV and the last decision of s = +1 gains 1.56 mV. The same deck with a 0.84/0.5 tail switch and a 9.5 um capacitor gave -5.93 and +4.20 mV after the bit-3 step, so the weaker switch was kept.

## Decision time

The comparator bench (`signoff sim signoff/sylmac.toml comparator --corner C`, commit 9150b16) strobes 1.5 mV inputs at 1.25 V and at VDD, ten strobes each, with two of them after a 250 mV input of the other sign. It read every strobe right at every corner. The worst small input is the one at 1.25 V, below the lowest common mode of a conversion. The residue that a 250 mV input leaves on the plates is about 0.015 mV, against 3.3 to 3.7 mV for the StrongARM, because every internal node returns to a rail.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| decision_ns, CLK 50 % to output 50 %, worst small input | 5.46 | 7.16 | 4.20 | 4.82 | 6.56 |
| errors (of 20) | 0 | 0 | 0 | 0 | 0 |
| kickback_residue_mv, change left at the next input step | 0.014 | 0.014 | 0.015 | 0.016 | 0.010 |
| idle_ua, CLK low | 0.00006 | 0.00002 | 0.0083 | 0.0002 | 0.00003 |

A scratch deck of one comparator strobed every 20 ns with 2.3 mV of alternating sign at 1.32 V, the lowest common mode of a conversion at ss, decided within 4.69 ns at tt, 6.13 ns at ss, 6.58 ns at ss and 85 C, and 5.55 ns at fs. So the 5 ns budget for 0.1 LSB holds at the VDD common mode and at tt, and is missed by up to 1.6 ns at the lowest common mode at ss and fs, where the decision still ends 3 ns before the high half does. The latency bench resolves every decision at ss, -40 C and 85 C (conversion_time).

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise is an estimate. The deck (comparator_noise.sp) freezes the first stage where integration starts (CLK high, DECP and DECN held low so that the tail gate stays on, the tail capacitor held empty, XP and XN held 0.3 V below VDD by sources that carry the drain currents). A .noise analysis gives the input-referred density from the differential drain current, weighted by the sinc squared of an integrate-and-dump as long as the second strobe of a free comparator takes from CLK rising to XP falling by 0.4 V, and integrated from 1 MHz to 100 GHz. The model bench runs it at VDD - 0.12 V (commit 9150b16).

| Figure | tt | ss | fs |
|---|---|---|---|
| integration_ns | 2.48 | 3.34 | 3.45 |
| noise_uv_rms | 169 | 126 | 122 |

The noise stays within the 0.5 mV rms budget.

## Energy

The power bench charges each block at its own supply pins (see Analog power). At tt with every input active the comparator takes 1.43 pJ per conversion of the 6.82 pJ, against a budget of 1 pJ (`signoff run signoff/sylmac.toml`, commit 9150b16). The conversion total meets its 8 pJ. A scratch deck of one comparator strobed every 20 ns at the VDD common mode with inputs of +60, -30, +15, -8 and +4 mV, whose outputs flip at every strobe, split the charge per strobe at tt as follows (meters on each part's supply, comparator of commit 5d9fadd).

| Part | Charge per strobe at tt |
|---|---|
| First stage, drains XP and XN (MP1, MP2) | 58.3 fC |
| COMMON reset (MP16) | 46.0 fC |
| Latch (MP15) | 31.5 fC |
| NOR latch (MP9, MP11) | 12.1 fC |
| Local CLK_N | 10.8 fC |
| Tail gate | 6.1 fC |
| Total | 164.3 fC, 1.48 pJ per conversion |

COMMON's reset and most of the first stage's charge are the pair's channel charge, about 50 fC for the 30 um2 pair at its operating point, which is formed at each strobe and removed at each reset. With COMMON left floating the channel stayed formed and the comparator took 1.003 pJ in the power bench, but it carried a history that broke the codes (attempt 4). The six attempts and the reasons that none reached 1 pJ are recorded in doc/attempts/comparator_1.md to _6.md, and the row comparator_energy stands on the pending list.

## Candidates weighed

Three successors to the StrongARM were designed on the schematic, each budgeted by device and run in the offset run at tt, ss and fs before the choice, with the deck whose bottom plates were switched alike.

| Candidate | Offset sigma at VDD, tt / ss / fs | Energy per conversion, tt (offset run) | What stopped it |
|---|---|---|---|
| Double-tail whose latch is released by nfets on the first-stage drains | 10.3 to 12.9 / 7.5 to 8.5 / 5.5 to 6.1 mV | 2.0 pJ | At the VDD common mode the drains reach the release point only with the pair in triode (note Latch released by nfets at the supply common mode) |
| Integrating preamplifier ahead of a small StrongARM on a delayed strobe | 2.7 to 3.0 / 1.7 to 2.7 / 5.1 to 6.4 mV | 1.21 pJ | First strobe after an idle period wrong or late, first-stage gain of 7 to 9 (note Preamplifier ahead of a small StrongARM) |
| Double-tail with a slow, self-stopping tail and low-threshold latch inputs (chosen) | 1.14 to 1.28 / 1.20 to 1.29 / 1.18 to 1.23 mV | 1.26 pJ at zero input | chosen, then given the COMMON reset and its present tail after the review and the whole-circuit runs |

The chosen candidate was reviewed before it ran in the whole circuit (Design review, Review of the chosen comparator).

## Sign margin

s = -1 is decided by the sign decision at the VDD common mode and s = +1 by the last decision at VDD - 0.16 V. The model's sign margin takes each against its threshold, less the mean and history error of that decision, over the random sigma of the comparator's offset and noise, the cell spread, kT/C and the mismatch of the DAC plates switched before that decision. It is 7.42 sigma at ss and 7.74 at fs against the rule of 5 (model bench, commit 9150b16). The sign_mismatch bench reads s = +1 and s = -1 right in all 30 samples at fs and at ss, with the smallest input before the comparator between 8.32 and 9.12 mV at ss and between 9.21 and 10.42 mV at fs (same run, reltol 1e-4).

## The StrongARM

The comparator before this one was a StrongARM latch with a 20/1 um nfet pair. Near VDD its pair left saturation before the latch started, so the latch nfets' mismatch reached the input, and it gave 3.8 to 4.3 mV of sigma at the sign decision and 3.21 pJ per conversion (CI run of commit bbd96e9). The model's sign margin was 2.17 sigma at ss and 2.66 at fs. Its double-tail successors of that time are recorded in doc/attempts/comparator_1.md to _3.md.
