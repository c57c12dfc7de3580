# Comparator candidate: double-tail with a slow, self-stopping tail

This candidate keeps the double-tail of doc/attempts/comparator_3.md and changes its tail and its latch. The nfet pair (MN1, MN2) integrates the input onto a tail capacitor (XC1, about 120 fF) through a weak tail switch (MN3). The gate of MN3 (TAILGATE) is driven by a NOR of DECP, DECN and CLK_N built from three minimum pfets in series (MP13, MP14, MP3). It reaches half supply 0.18 ns (tt) to 0.30 ns (ss) after CLK, rises from 10 to 90 % in 0.29 to 0.45 ns, and falls as soon as either latch node rises. The weak switch then limits the pair's current, so the pair starts at a small overdrive, and the first stage stops once the latch has decided.

The common source node (COMMON) is not reset. It floats in the low half at the level where the pair stopped and then rises slowly as the pair leaks into it. A reset to VDD puts its charge into the tail capacitor before the drains fall (see the note on the tail capacitor), and with this capacitor the comparator then no longer decides at a 1.2 V common mode.

The latch is driven by the falling drains XP and XN through low-threshold pfets (MP6, MP7, 8/0.35 um), four times the area of attempt 3's inputs, with 6.5 mV of sigma Vt each. A clocked header (MP15) cuts the latch off from VDD in the low half, because the wide low-threshold inputs leak about 3 uA at ff with zero gate drive. DECP and DECN are held at VSS in the low half and drive the NOR latch of the present comparator, which holds the decision through the low half.

While CLK is low, XP, XN, DECP, DECN, TAIL and TAILGATE are driven to a rail, and GATEP and GATEN reach VDD through MP13 and MP14. COMMON floats as described above, and the nodes below the header (LATCHTOP, STACKP, STACKN) are held 0.18 V (tt) to 0.33 V (ff) below VDD by leakage only. No current flows in the low half apart from leakage (idle_ua below).

## Ports

The subcircuit is unchanged from the present comparator.

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | Top plates TOPP and TOPN |
| CLK | in | High to evaluate, low to reset |
| OUTP, OUTN | out | Decision, held by the NOR latch through the low half |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Sizes

| Device | Type | W/L (um), fingers | Reason |
|---|---|---|---|
| MN1, MN2 | nfet_01v8 | 20 / 1.5, 4 | Input pair, 30 um2 each, sigma Vt 0.61 mV |
| MN3 | nfet_01v8 | 0.42 / 0.5 | Weak tail switch, which limits the pair's current |
| XC1 | cap_mim_m3_1 | 7.5 x 7.5 | About 120 fF, the least that decides within 5 ns at ss with a 1.2 V common mode |
| MP13, MP14, MP3 | pfet_01v8 | 0.42 / 0.15 | Tail gate pull-up in series, which sets the slow rise. MP3 sits next to TAILGATE, so that GATEP and GATEN reset to VDD. |
| MN14, MN15, MN16 | nfet_01v8 | 0.42 / 0.15 | Tail gate pull-down by CLK_N, DECP or DECN |
| MP1, MP2 | pfet_01v8 | 1 / 0.15 | Reset of XP and XN |
| MN4 | nfet_01v8 | 0.42 / 0.15 | Empties the tail capacitor |
| MP15 | pfet_01v8 | 2 / 0.15 | Latch header, off in the low half |
| MP4, MP5 | pfet_01v8 | 2 / 0.15 | Cross-coupled pfets that cut the losing side off |
| MP6, MP7 | pfet_01v8_lvt | 8 / 0.35, 2 | Latch inputs, sized for 10 mV of latch offset |
| MN5, MN6 | nfet_01v8 | 1 / 0.3 | Cross-coupled nfets |
| MN7, MN8 | nfet_01v8 | 0.42 / 0.15 | Hold DECP and DECN low in reset |
| MP8, MN9 | pfet, nfet | 0.84, 0.42 / 0.15 | Local CLK_N |
| MP9 to MP12, MN10 to MN13 | pfet, nfet | 0.84, 0.42 / 0.15 | NOR latch, unchanged |

## Offset budget

The sigma Vt of each device is the kit's slope over the square root of W times L, with the slopes of the models that signoff loads (libs.tech/combined/continuous/models_global.spice): 3.356 mV um for nfet_01v8, 5.856 for pfet_01v8 and 10.89 for pfet_01v8_lvt. Note that these models carry no oxide-thickness mismatch term, and that the libs.ref slope of pfet_01v8_lvt (13.89) would raise the sigma of MP6 and MP7 to 8.3 mV.

The referral factor of a device is the shift of the trip point for 10 mV in series with its gate. It was found on one comparator without mismatch by a 10-step binary search over plus and minus 16 mV (31 uV resolution), one strobe per step, with the inputs held through 1 kohm and 0.47 pF. The deck is a scratch copy of the schematic netlist with a 0 V source at every gate (not committed).

| Device | W/L (um) | Sigma Vt (mV) | Factor at VDD, tt | Factor at VDD, ss | Contribution, tt (mV) | Contribution, ss (mV) |
|---|---|---|---|---|---|---|
| MN1, MN2 | 20 / 1.5 | 0.61 | 1.000 | 1.000 | 0.61 | 0.61 |
| MP6, MP7 | 8 / 0.35 | 6.51 | 0.078 | 0.078 | 0.51 | 0.51 |
| MP4, MP5 | 2 / 0.15 | 10.69 | 0.013 | 0.019 | 0.14 | 0.20 |
| MN5, MN6 | 1 / 0.3 | 6.13 | 0.013 | 0.003 | 0.08 | 0.02 |
| MP1, MP2 | 1 / 0.15 | 15.12 | 0.003 | 0.000 | 0.05 | 0.00 |
| MN7, MN8 | 0.42 / 0.15 | 13.37 | 0.000 | 0.000 | 0.00 | 0.00 |
| Root-sum-square, both devices of each pair | | | | | 1.15 | 1.16 |

MP15, the tail gate devices (MP13, MN15) and the NOR latch (MN10) gave a factor of 0.000 at both corners. At VDD - 0.16 V the factor of MP6 falls to 0.069 (tt) and 0.059 (ss), and the sums are 1.09 mV (tt) and 1.04 mV (ss).

Referred to the latch's own input, MP6 counts at 1, and MP4 and MN5 at 0.17 each (tt), so the latch's offset is 9.7 mV (9.9 mV at ss) and reaches the comparator's input as 0.75 mV (0.77 mV at ss). The first stage's gain at the latch's start is therefore about 13, and the input pair (0.87 mV for both devices) and the latch share the offset almost equally. The offset runs below give 1.14 to 1.29 mV at VDD, within 12 % of the sum. Note that the sigma of 30 comparators carries a sampling error of about 13 %.

## Charge per strobe

The charge was taken on one comparator at zero input, strobed twice, from 21.5 to 41.5 ns, with the sources of the reset pfets, the latch header, the tail gate, the CLK_N inverter and the NOR latch each on a meter of its own (scratch deck). The first stage's charge is the charge that the reset pfets return to XP and XN, which is the charge the pair moved into COMMON and the tail capacitor.

| Part | tt, zero input (fC) | ss, zero input (fC) | fs, zero input (fC) | tt, 13 mV (fC) |
|---|---|---|---|---|
| First stage and tail capacitor (MP1, MP2) | 66.6 | 71.1 | 61.3 | 64.9 |
| Latch (MP15) | 44.4 | 27.8 | 35.2 | 31.8 |
| Tail gate (MP13) | 7.1 | 4.6 | 4.9 | 6.4 |
| CLK_N inverter (MP8) | 10.5 | 8.9 | 9.0 | 10.5 |
| NOR latch (MP9, MP11) | 17.8 | 13.8 | 14.1 | 16.0 |
| Other (bodies, leakage) | 0.6 | 0.9 | 0.9 | 0.6 |
| Clock inverter (inv_2) | 9.7 | 8.3 | 8.5 | 9.7 |
| Total | 156.7 | 135.4 | 134.0 | 139.9 |

At zero input the latch stays near its balance point for a long time while both low-threshold inputs conduct, and this crowbar current makes up most of its charge at tt. The NOR latch draws charge only when the outputs flip, which they did in every column here. In the offset run every comparator sees its own offset of about 1 mV instead of zero, and its charge at tt is 140.0 to 141.8 fC.

## Measured figures

The offset figures come from `signoff sim signoff/sylmac.toml comparator_offset --corner C --samples 2 -j 1` at commit 36717b0 (the design), with the deck unchanged (outputs read 9 ns after the strobe, search over plus and minus 16 mV). Each cell gives the two samples of 30 comparators. Every run ended with unsettled = 0.

| Figure | tt | ss | fs |
|---|---|---|---|
| Offset sigma at VDD (mV) | 1.14, 1.28 | 1.29, 1.20 | 1.23, 1.18 |
| Offset mean at VDD (mV) | -0.13, 0.20 | -0.09, 0.14 | -0.11, 0.13 |
| History error at VDD (mV) | -0.34, -0.39 | -0.32, -0.32 | -0.35, -0.35 |
| Offset sigma at VDD - 0.16 V (mV) | 1.20, 1.08 | 1.15, 1.11 | 1.20, 1.14 |
| Offset mean at VDD - 0.16 V (mV) | -0.20, 0.05 | -0.11, 0.12 | -0.11, 0.13 |
| History error at VDD - 0.16 V (mV) | -0.35, -0.28 | -0.32, -0.32 | -0.36, -0.35 |
| Worst history of one comparator, VDD (mV) | 0.75, 1.13 | 0.38, 0.38 | 0.38, 0.38 |
| charge_fc, with the clock inverter | 140.0, 141.8 | 124.7, 125.3 | 120.8, 121.9 |
| energy_pj | 1.260, 1.276 | 1.010, 1.015 | 0.979, 0.987 |

The mean and the history error together stay within 0.59 mV at both common modes and all three corners.

The block bench ran with `signoff sim signoff/sylmac.toml comparator --corner C` at the same commit. It strobes 1.42 to 1.46 mV inputs at 1.25 V and at VDD, ten strobes each, and its decision_ns is the worst of them.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| decision_ns, worst small input | 6.68 | 8.72 | 4.68 | 5.68 | 7.62 |
| decision without the first strobe (ns) | 3.80 | 5.14 | 3.08 | 3.54 | 4.34 |
| first strobe at VDD (ns) | 3.70 | 5.72 | 2.58 | 3.04 | 4.90 |
| errors | 0 | 0 | 0 | 0 | 0 |
| kickback_mv | 43.6 | 43.3 | 45.7 | 48.9 | 37.1 |
| kickback_small_mv | 6.27 | 4.80 | 10.76 | 8.18 | 6.19 |
| kickback_cm_mv | 54.6 | 42.2 | 70.2 | 65.6 | 43.1 |
| kickback_residue_mv | 4.43 | 4.12 | 4.77 | 4.59 | 4.17 |
| idle_ua | 0.051 | 0.046 | 0.097 | 0.057 | 0.045 |

The bench's worst strobe is its first one, at the 1.25 V common mode, which starts from the DC operating point with COMMON at its idle level. The second and third rows come from a copy of the bench's deck that prints each strobe's delay.

The decision for 0.1 LSB was measured on one comparator on 0.47 pF plates, strobed 20 ns after a strobe of the opposite sign (scratch deck, 2.06 to 2.12 mV delivered). The figure runs from CLK at half supply to the output at half supply.

| Common mode | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| VDD (ns) | 2.34 | 3.77 | 1.75 | 2.13 | 2.86 |
| 1.2 V (ns) | 3.34 | 4.87 | 2.59 | 3.24 | 3.65 |

A strobe after a long idle is slower, because COMMON rises in the low half and its charge then takes part of the tail capacitor. The same deck with an idle gap before the strobe gave these decision times at the VDD common mode.

| Gap since the last strobe | 20 ns | 60 ns | 100 ns | 200 ns | 1 us | DC start |
|---|---|---|---|---|---|---|
| ss (ns) | 3.77 | 4.32 | 4.53 | 4.78 | 5.27 | 6.32 |
| fs (ns) | 2.81 | 3.23 | 3.38 | 3.58 | 3.97 | 4.80 |
| COMMON at the strobe, ss (V) | 0.89 | 0.94 | 0.95 | 0.98 | 1.02 | |

From the DC operating point at a 1.2 V common mode the comparator took 7.52 ns at tt and 8.64 ns at fs, and did not decide within the high half at ss.

## Kick through the DAC state

The kick was shown on one comparator at zero input with its plates at VDD, INP on a 0.47 pF cap_mim_m3_1 whose bottom plate goes to VSS through a 1/0.15 nfet and INN on one whose bottom plate goes to 0.448 V through the same nfet (scratch deck). The table gives the change of V(INP) - V(INN) after CLK rises, the same with both bottom plates alike, and the trip point found with the plates arranged one way and the other. The present StrongARM (commit 2f95765) ran in the same deck.

| Figure | Candidate, tt | Candidate, fs | StrongARM, tt | StrongARM, fs |
|---|---|---|---|---|
| Differential change at 0.3 ns (mV) | 1.17 | -0.37 | 18.4 | 28.8 |
| Differential change at 0.6 ns (mV) | 9.62 | 14.20 | 5.8 | 15.0 |
| Differential change at 1.0 ns (mV) | 5.41 | 12.83 | 18.7 | 23.4 |
| Largest change in the first 2 ns (mV) | 9.77 | 16.58 | 19.7 | 28.8 |
| Largest change with both bottoms alike (mV) | 0.00 | 0.00 | 0.00 | 0.00 |
| Common-mode drop of the plates (mV) | 49 | 44 | 198 | 146 |
| Trip point, INP side on VSS, then INN side on VSS (mV) | -5.16, +5.04 | -8.59, +9.07 | -18.03, +17.13 | -24.22, +25.20 |

At VDD - 0.16 V the candidate's trip points were -4.53 and +5.04 mV at tt.

The slow tail gate draws almost nothing in the first 0.3 ns, and the common-mode drop is a quarter of the StrongARM's. The pair's charge is then drawn within the next nanosecond, while the first stage integrates. That is not slower than the bottom plates settle, so the trip point still moves with the DAC state, by plus or minus 5 mV at tt and 9 mV at fs in this test. The test puts a whole plate on one switch, which is harsher than the capacitor DAC, and the StrongARM moves by 17 to 25 mV in it.

## Targets missed

| Target | Result | Missed by |
|---|---|---|
| Offset sigma at VDD, at most 1.3 mV, aim 1.0 mV | 1.14 to 1.29 mV | met, the aim by 0.14 to 0.29 mV |
| Offset sigma at VDD - 0.16 V, at most 1.3 mV | 1.08 to 1.20 mV | met |
| Mean and history together, within 1 mV | at most 0.59 mV | met |
| Energy at tt, at most 1 pJ | 1.260 to 1.276 pJ | 26 to 28 % |
| Decision within 5 ns at fs and ss, 2.1 mV | at most 4.87 ns, 20 ns after a strobe | met. After 1 us of idle 5.27 ns at ss and VDD, and the bench's 1.5 mV inputs take 5.14 ns at ss and 1.25 V. |
| Kick common to both plates | plus or minus 5 to 9 mV of trip point in the kick test | not met |
| Noise | not run | |

The offset is set by two nearly equal parts, the input pair's 0.87 mV and the latch's 0.75 mV. The latch's share is bounded by the first stage's gain at the latch's start, which stays near 13, because the drains can fall by only about one pair threshold at the VDD common mode and the first stage's gain collapses once the pair reaches triode. A larger latch input lowers the sigma but loads XP and XN. On the single comparator without the header, 16/0.35 inputs (four fingers) with the same capacitor took 5.9 ns at ss and 1.2 V for 2 mV, and 12/0.35 inputs with a 7 x 7 um capacitor took 6.0 ns.

The energy is set by the tail capacitor, which must be about 120 fF for the slow corners at a 1.2 V common mode, and by the latch's crowbar current near zero input. A 6.5 x 6.5 um capacitor saved 8.5 fC per strobe at tt (13 mV input) and took 6.3 ns at ss and 1.2 V for 2.1 mV.

## Weak points

- Kick through the DAC state. The tail edge is slow only for its first 0.3 ns. The pair's charge is still drawn while the first stage integrates, so the decision carries an error that depends on which bottom plates sit on VSS. The whole-circuit benches (dotproduct, sign_mismatch) were not run and must show whether the error is small enough in the real DAC.
- COMMON is not reset. Its idle level follows the input common mode and the time since the last strobe, so the first strobe of a conversion after a long idle is slower, 5.27 ns at ss after 1 us. While the plates hold a difference, the charge that COMMON draws in the low half also moves them apart, by 15 mV after 1 us with 250 mV held at tt, and the bench's kickback_residue is 4.1 to 4.8 mV against 3.3 to 3.7 mV for the StrongARM.
- The low common mode. At ss and 1.2 V the decision has 0.13 ns of margin for 2.1 mV, and a first strobe from the DC operating point at 1.2 V did not decide within the high half at ss. The first strobe of a conversion sits at the VDD common mode, where this does not arise.
- ff. Without the header the low-threshold latch inputs leak about 3 uA at ff, so MP15 must stay. The bench's kick during a small input is largest at ff (10.8 mV).
- History. The mean history error is -0.28 to -0.39 mV at every corner and common mode, like the StrongARM's, and one comparator at tt showed 1.13 mV.
