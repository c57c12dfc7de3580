# Sampling switch and capacitor DAC

The sampling path copies the bitline pair onto two capacitor arrays and then resolves the code by moving their bottom plates. While SAMPLE is high, sample_switch connects BLB to TOPP and BL to TOPN, and every bottom plate sits at VREF. When SAMPLE falls, the top plates hold the line voltages. DOFS then lowers TOPN by a quarter LSB, so the sign decision sees s + 0.25. After each comparator decision the higher side moves its next group from VREF to VSS, which lowers that top plate by the group's weight. The bit-3 groups are unequal, 7.5 units on TOPP and 8.5 units on TOPN, so whichever side moves after the sign decision, the difference gains another half LSB. The later decisions therefore see s + 0.75, and the groups of bits 2 to 0 (4, 2, 1 units) are equal on both sides.

The split keeps both single-row values away from their thresholds. With code gain g at a corner, s = -1 is decided by the sign comparison with a margin of (g - 0.25) LSB, and s = +1 by the last comparison with a margin of (g - 0.25) LSB as well. With one offset of half an LSB both margins were (g - 0.5) LSB. With a gain of exactly one the code is s for every s except +16, which gives 15, and the quarter LSB keeps s = 0 off a tie. In the whole circuit at tt thirteen values read one code high, s = 0 among them (dotproduct, tt, extracted column and wordline array, reltol 1e-3, CI run of commit b3e1bde, listed in SYLMAC datasheet, Using SYLMAC). The code error stays within the specification's limit of one code.

A group of n units moves the differential top-plate voltage by n x VREF x Cu / C(top), where C(top) is the whole held top-plate node, including the comparator's inputs. VREF must be set so that this step equals the column's typical LSB, using VREF = LSB x C(top) / Cu. The typed VREF of 0.421 V and LSB of 22.53 mV come from the lsb bench, which takes the DAC unit after a comparator strobe as a conversion does and reads 22.53 mV per unit at that VREF (tt, extracted column and wordline array, CI run of commit b3e1bde).

## Ports

| Cell | Ports, in order |
|---|---|
| sample_switch (xschem) | BL BLB TOPP TOPN SAMPLE VDD VSS |
| dac_switch (xschem) | BOT CTRL VREF VDD VSS |
| cdac (SPICE) | TOPP TOPN DACP0 DACP1 DACP2 DACP3 DACN0 DACN1 DACN2 DACN3 DOFS VREF VDD VSS |

SAMPLE high closes both switches. CTRL low connects BOT to VREF, and CTRL high connects BOT to VSS. DACP[k] and DACN[k] high move group k of TOPP or TOPN to VSS.

## Sampling switch

Each side is a transmission gate with its own clock inverter. The line stays between about 1.3 V and VDD, so the pfet carries the signal and the nfet barely conducts. The nfet is kept at the pfet's width because its gate overlap cancels part of the pfet clock feedthrough. With a minimum-width nfet the common-mode jump at the opening roughly doubles (tt, 3.0 mV against 1.6 mV on TOPP).

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| M1, M3 | pfet_01v8 | 2 / 0.15 | At ss, 1.62 V, -40 C the top plate follows a 12 mV/ns ramp to within 0.5 mV after 10 ns. At W = 1 it stays 5.7 mV behind. |
| M2, M4 | nfet_01v8 | 2 / 0.15 | Same width as the pfet for feedthrough cancellation |
| M5 | pfet_01v8 | 0.84 / 0.15 | Clock inverter, twice the nfet |
| M6 | nfet_01v8 | 0.42 / 0.15 | Minimum size, light load of two gates |

The wider switch injects more charge. The injection is common-mode in a symmetric schematic. Its differential part depends on the signal, because the pfet channel charge follows the line voltage. It is zero with equal lines and 0.73 mV at a 240 mV difference (tt), which is a gain error of 0.3 % and not an offset.

## DAC switch

Both switches are nfets, because VREF (0.421 V) is too low for a pfet. Their gates REF_ON and GND_ON come from two skewed inverters with a strong nfet and a weak, long pfet, so each gate falls at once and rises late. REF_ON is driven from CTRL and GND_ON from CTRL through a plain inverter. On either edge the switch that turns off is released first, which keeps VREF from being shorted to VSS.

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| M1 | nfet_01v8 | 1 / 0.15 | Switch to VREF, same as M2 because VREF is only 0.42 V above VSS |
| M2 | nfet_01v8 | 1 / 0.15 | Switch to VSS. The 8-unit step settles to 0.1 LSB in 1.7 ns at ss. |
| M3, M4 | pfet, nfet | 0.84, 0.42 / 0.15 | Plain inverter for CTRL_N |
| M5, M7 | pfet_01v8 | 0.42 / 0.5 | Weak pull-up, late rise of REF_ON and GND_ON |
| M6, M8 | nfet_01v8 | 0.84 / 0.15 | Strong pull-down, early fall of REF_ON and GND_ON |

One cell serves every group. It is sized for the 8-unit group (0.225 pF), and the smaller groups settle faster.

## Capacitor array

Every capacitor is its own sky130_fd_pr__cap_mim_m3_1 instance, with c0 (the top plate) on TOPP or TOPN. The unit Cu is W = L = 3.6 um, which is 28.7 fF in the kit model at typical. Each group shares one dac_switch.

| Group | Units on TOPP | Units on TOPN | Control on TOPP | Control on TOPN |
|---|---|---|---|---|
| Bit 3 | 7.5 | 8.5 | DACP3 | DACN3 |
| Bit 2 | 4 | 4 | DACP2 | DACN2 |
| Bit 1 | 2 | 2 | DACP1 | DACN1 |
| Bit 0 | 1 | 1 | DACP0 | DACN0 |
| Dummy | 1.75 | 0.75 | tied to VSS | tied to VSS |
| Offset | 0.25 | 0.25 | tied to VSS | DOFS |

A unit is a 3.6 x 3.6 um plate, a half unit a 2.5 x 2.5 um plate and a quarter unit a 1.7 x 1.7 um plate. Each side holds 15 units, two half units and two quarter units, so both top plates see the same capacitance and the same edge effects at every corner. The dummies and the offset twin on TOPP are never switched. They keep their bottom plates at VREF through their own dac_switch, so both top plates also see the same switch diffusion. C(top) is 18.22 Cu at typical with the comparator on the plates (`signoff sim signoff/sylmac.toml cdac --corner tt` at commit d577cb0, schematic). The array gives 16.5 Cu, and the comparator's inputs and the switch diffusions add the rest.

### VREF decoupling

The reference reaches the IP through 200 ohm. Inside a conversion the largest draw comes at the bit-3 step, when the 8 or 9 units still at VREF on that side follow their top plate down by 8.5 or 7.5 LSB and pull about 29 fC from VREF at the former VREF of 0.256 V. The decoupling capacitor was sized to keep this peak below one LSB on VREF (at least 2 pF), while 200 ohm times the capacitance stays under a twentieth of the 10 ns half period. Three MIM plates of 20 x 20 um give 2.44 pF and a recovery time constant of 0.49 ns. A MIM capacitor is used because VREF lies below the nfet threshold, so an nfet gate capacitor would be depleted. The reset before evaluation draws more (up to about 0.11 pC at that VREF) but recovers with the same time constant while precharge still holds the lines. Neither charge was recomputed for the present VREF.

## Testbench

The testbench (bench cdac) drives BL and BLB through 200 ohm, each line with a 50 fF MIM capacitor for the bare bitline. VREF comes through the datasheet's 200 ohm from the typed VREF of the shared levels (0.421 V). SAMPLE, DOFS and the DAC inputs are driven by sky130_fd_sc_hd__buf_2 cells from 150 ps edges on the 20 ns schedule of the sequencer. The top plates are loaded by the project's comparator itself, instantiated by name, so that the bench always holds the present design. Its clock comes through a sky130_fd_sc_hd__buf_2, as CMP_CLK does from the sequencer, and it is high for the first half of each of the five compare cycles. Its outputs are loaded by one sky130_fd_sc_hd__buf_1 each, like the sequencer's input buffers.

| Time (ns) | Event |
|---|---|
| 10 to 30 | BL falls by 240 mV at 12 mV/ns, BLB stays at VDD |
| 20 to 30 | Lead strobe while the plates track, in place of the last strobe of the previous conversion |
| 40 | SAMPLE opens |
| 50 | DOFS rises |
| 60, 80, 100, 120, 140 | The comparator clock rises, and falls 10 ns later |
| 70, 90, 110, 130 | DACP3, DACN2, DACP1, DACN0 rise, as the comparator resets |
| 155 to 175 | BL is pulled to 0 V and back, as in a write, with SAMPLE open |
| 185 | DACN3 rises, so that both bit-3 groups are measured |

To run it, build the cells and start one corner:

```
make netlists
signoff sim signoff/sylmac.toml cdac --corner tt
```

Every difference is read 0.1 ns before a rising edge of the comparator clock, where the comparator reads the plates, so each group step contains one strobe and its reset.

| Figure | Meaning |
|---|---|
| track_mv | Top-plate difference minus line difference, 0.1 ns before SAMPLE opens |
| sampled_mv | V(TOPP) - V(TOPN) 5 ns after SAMPLE opens |
| injection_mv | sampled_mv minus the line difference |
| offset_mv | Change made by DOFS, from 49.9 to 59.9 ns |
| offset_units | offset_mv / lsb_mv |
| step3_mv to step0_mv | Change made by each group, from one strobe to the next. step3_mv is the TOPP group of 7.5 units. lsb_mv is step0_mv. |
| step3n_mv | Change made by the TOPN bit-3 group of 8.5 units, with the comparator in reset |
| msb_split_units | (step3n_mv - step3_mv) / lsb_mv, twice the offset added after the sign decision |
| ctop_units | C(top) / Cu, from VREF / lsb_mv |
| moved_side_p3_mv, still_side_p3_mv | Change of V(TOPP) and of V(TOPN) over the bit-3 step of TOPP. TOPN is not switched. |
| strobe_kick_mv | Change of the difference from just before the first held strobe to the end of its latched half period |
| settle_ns | Worst time, from the control edge at the buffer input, for a step to stay within 0.1 LSB of its value 9.4 to 9.9 ns after the edge, just before the next strobe |
| vref_peak_mv | Largest VREF dip during the conversion, strobes included |
| vref_kick_mv | Worst VREF error just before a strobe |
| write_kick_mv | Largest change of the held difference during the write |

## Results

The figures come from the schematic, without mismatch, with `signoff sim signoff/sylmac.toml cdac --corner CORNER`, tt at commit e34fafd and the other corners at commit c4cbad5, whose bench and circuits are the same. They were taken with the StrongARM comparator on the plates and the VREF then typed, 0.418 V, and were not rerun on the double-tail comparator, apart from ctop_units at tt, which is 18.22 at commit d577cb0. Each corner took about 20 CPU-seconds. The former bench, with a 2.4/0.5 um nfet gate on each plate in place of the comparator and VREF at 0.256 V, is shown for comparison at tt (same command at commit 2f92320).

| Figure | tt | ss | ff | sf | fs | Former bench, tt |
|---|---|---|---|---|---|---|
| track_mv | -0.007 | -3.00 | 0.28 | 0.12 | -0.35 | -0.019 |
| sampled_mv | 241.9 | 238.5 | 242.6 | 242.1 | 241.5 | 240.7 |
| injection_mv | 1.90 | -1.46 | 2.55 | 2.11 | 1.48 | 0.72 |
| offset_mv | 6.67 | 6.86 | 6.52 | 6.73 | 6.61 | 3.68 |
| offset_units | 0.295 | 0.299 | 0.291 | 0.297 | 0.291 | 0.243 |
| step3_mv (TOPP, 7.5 units) | 174.6 | 176.7 | 172.0 | 174.5 | 174.9 | 113.3 |
| step3n_mv (TOPN, 8.5 units) | 196.7 | 199.0 | 193.8 | 196.8 | 196.7 | 128.5 |
| msb_split_units | 0.975 | 0.971 | 0.972 | 0.984 | 0.958 | 1.004 |
| step2_mv | 90.22 | 91.48 | 88.74 | 90.18 | 90.36 | 60.48 |
| step1_mv | 45.51 | 46.18 | 44.58 | 45.43 | 45.67 | 30.23 |
| step0_mv | 22.64 | 22.97 | 22.37 | 22.62 | 22.70 | 15.12 |
| ctop_units | 18.47 | 18.20 | 18.69 | 18.48 | 18.42 | 16.93 |
| moved_side_p3_mv | 182.8 | 183.0 | 182.4 | 183.5 | 181.9 | |
| still_side_p3_mv | -8.1 | -6.3 | -10.4 | -9.0 | -7.0 | |
| strobe_kick_mv | -45.1 | -39.3 | -51.2 | -45.3 | -44.8 | |
| settle_ns | 4.81 | 4.69 | 5.21 | 4.80 | 4.93 | 1.29 |
| vref_peak_mv | 14.4 | 9.5 | 20.1 | 19.7 | 9.6 | 6.48 |
| vref_kick_mv | 0.061 | 0.060 | 0.066 | 0.069 | 0.054 | below 0.001 |
| write_kick_mv | 4.74 | 4.41 | 5.50 | 4.72 | 4.94 | 0.010 |

With the StrongARM, C(top) was 9 % larger than the former bench gave, so at the VREF of that time one unit was 22.64 mV, 0.5 % below the LSB then typed of 22.76 mV. The groups of bits 2 to 0 kept their 4 : 2 : 1 ratio within 0.5 %. Every other figure moved because the StrongARM was not a passive load:

- While it was latched, the StrongARM pulled the held difference by 45 mV (2 LSB). The pull was released when it reset, but the step taken across the first held strobe (step3_mv) still showed 7.71 units where the array gives 7.5, and the TOPN plate, which is not switched, fell by 8.1 mV over that step. The bit-3 split therefore added 0.975 LSB after the sign decision instead of 1.0.
- The residue depended on the comparator's state before the first held strobe. Without the lead strobe, the same bench gave msb_split_units 0.70, still_side_p3_mv -11.9 and offset_units 0.253 (see the note Comparator state before the first strobe).
- A step settled in 3.1 to 5.2 ns over the corners, because the comparator's reset edge coincided with the DAC edge. The 10 ns half period left at least 4.8 ns of margin.
- At ss the top plates lagged the lines by 3.0 mV when SAMPLE opened (track_mv), against 0.5 mV in the former bench. The bench did not separate the comparator's input capacitance from the reset of the lead strobe 10 ns earlier as the cause.
- offset_units read 0.29 to 0.30 where the plate gives 0.25, and 0.253 without the lead strobe, so the extra part also came from the comparator's state.
- The write kick of 4.4 to 5.5 mV was taken with the comparator in reset and the plates held, where the former bench gave at most 0.16 mV. The write starts 5 ns after the comparator's last reset, and the bench did not separate the write from what the comparator still moved after that reset. The sequencer never writes while a sampled difference is held.

The double-tail comparator returns every internal node to a rail at each reset. After a 250 mV input it leaves a residue of about 0.015 mV on the plates, where the StrongARM left 3.3 to 3.7 mV (comparator bench at commit 9150b16, Comparator, Decision time). Its channel charge still kicks the plates at the start of each strobe by an amount that depends on the DAC's state (Comparator, Kick through the DAC state).

The figures below come from the former bench (nfet load, VREF at 0.256 V) and were not rerun on the present one. They are kept for the corner and crossing trends of the array and switches alone.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| injection_mv | 0.72 | 0.14 | 0.85 | 0.73 | 0.68 |
| offset_units | 0.243 | 0.256 | 0.230 | 0.243 | 0.243 |
| msb_split_units | 1.004 | 1.003 | 1.002 | 1.004 | 1.003 |
| step0_mv | 15.12 | 15.13 | 15.13 | 15.12 | 15.12 |
| ctop_units | 16.93 | 16.91 | 16.92 | 16.93 | 16.93 |
| settle_ns | 1.29 | 1.66 | 1.03 | 1.24 | 1.37 |
| write_kick_mv | 0.010 | 0.002 | 0.16 | 0.032 | 0.002 |

In the former bench the steps kept the 8 : 4 : 2 : 1 ratio within 0.05 % at tt, ss, sf and fs. At ff the held difference drifted by about 3.3 uV/ns through the off pfet on the BLB side (0.35 mV over a 100 ns hold). Earlier crossing runs and five mismatch samples of an older array (half-unit offset plate, equal bit-3 groups) are in the history of this page and were not repeated.

## Limitations

- In the former bench the offset plate was 0.256 LSB at ss and 0.230 LSB at ff, because the edge bias of the high and low capacitor corners changes the small plate more than the unit, and the half units of the bit-3 split held 0.50 LSB within 0.5 % at every corner.
- The bench line sources are stiff, so the top plate settles through the switch against all of C(top). In the column the bitline floats after evaluation and the top plate settles faster, which makes track_mv a pessimistic figure.
- vref_kick_mv printed between 1e-6 and 1e-4 mV in the former bench. If it is ever held to a row, list it in the bench's as_printed, because such a value looks like a missing unit prefix.
- The kit MIM model has no bottom-plate parasitic, and no wire load is placed on TOPP or TOPN. The estimated wire loads will raise C(top) and lower the step for a given VREF.
- The comparator's effect on the plates (latched pull, first-strobe residue, reset settling) belongs to the comparator in use. The bench picks it up by name, so rerun it after a change of the comparator.
