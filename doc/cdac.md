# Sampling switch and capacitor DAC

The sampling path copies the bitline pair onto two capacitor arrays and then resolves the code by moving their bottom plates. While SAMPLE is high, sample_switch connects BLB to TOPP and BL to TOPN, and every bottom plate sits at VREF. When SAMPLE falls, the top plates hold the line voltages. DOFS then lowers TOPN by a quarter LSB, so the sign decision sees s + 0.25. After each comparator decision the higher side moves its next group from VREF to VSS, which lowers that top plate by the group's weight. The bit-3 groups are unequal, 7.5 units on TOPP and 8.5 units on TOPN, so whichever side moves after the sign decision, the difference gains another half LSB. The later decisions therefore see s + 0.75, and the groups of bits 2 to 0 (4, 2, 1 units) are equal on both sides.

The split keeps both single-row values away from their thresholds. With code gain g at a corner, s = -1 is decided by the sign comparison with a margin of (g - 0.25) LSB, and s = +1 by the last comparison with a margin of (g - 0.25) LSB as well. With one offset of half an LSB both margins were (g - 0.5) LSB. With a gain of exactly one the code is s for every s except +16, which gives 15, and the quarter LSB keeps s = 0 off a tie. In the whole circuit at tt the codes of s = +5 to +14 read one high (dotproduct, tt, schematic), because there the sampled difference lies 0.25 to 0.5 LSB above s DAC units, which the half-LSB offset used to absorb. The code error stays within the specification's limit of one code.

A group of n units moves the differential top-plate voltage by n x VREF x Cu / C(top), where C(top) is the whole held top-plate node. With VREF = 0.256 V the typical step is 15.11 mV per unit. VREF must be set so that this step equals the column's typical LSB, using VREF = LSB x C(top) / Cu.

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

Both switches are nfets, because VREF (about 0.25 V) is too low for a pfet. Their gates REF_ON and GND_ON come from two skewed inverters with a strong nfet and a weak, long pfet, so each gate falls at once and rises late. REF_ON is driven from CTRL and GND_ON from CTRL through a plain inverter. On either edge the switch that turns off is released first, which keeps VREF from being shorted to VSS.

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| M1 | nfet_01v8 | 1 / 0.15 | Switch to VREF, same as M2 because VREF is only 0.25 V above VSS |
| M2 | nfet_01v8 | 1 / 0.15 | Switch to VSS. The 8-unit step settles to 0.1 LSB in 1.7 ns at ss. |
| M3, M4 | pfet, nfet | 0.84, 0.42 / 0.15 | Plain inverter for CTRL_N |
| M5, M7 | pfet_01v8 | 0.42 / 0.5 | Weak pull-up, late rise of REF_ON and GND_ON |
| M6, M8 | nfet_01v8 | 0.84 / 0.15 | Strong pull-down, early fall of REF_ON and GND_ON |

One cell serves every group. It is sized for the 8-unit group (0.225 pF), and the smaller groups settle faster.

## Capacitor array

Every capacitor is its own sky130_fd_pr__cap_mim_m3_1 instance, with c0 (the top plate) on TOPP or TOPN. The unit Cu is W = L = 3.6 um, which is 28.1 fF in the kit model at typical. Each group shares one dac_switch.

| Group | Units on TOPP | Units on TOPN | Control on TOPP | Control on TOPN |
|---|---|---|---|---|
| Bit 3 | 7.5 | 8.5 | DACP3 | DACN3 |
| Bit 2 | 4 | 4 | DACP2 | DACN2 |
| Bit 1 | 2 | 2 | DACP1 | DACN1 |
| Bit 0 | 1 | 1 | DACP0 | DACN0 |
| Dummy | 1.75 | 0.75 | tied to VSS | tied to VSS |
| Offset | 0.25 | 0.25 | tied to VSS | DOFS |

A unit is a 3.6 x 3.6 um plate, a half unit a 2.5 x 2.5 um plate and a quarter unit a 1.7 x 1.7 um plate. Each side holds 15 units, two half units and two quarter units, so both top plates see the same capacitance and the same edge effects at every corner. The dummies and the offset twin on TOPP are never switched. They keep their bottom plates at VREF through their own dac_switch, so both top plates also see the same switch diffusion. C(top) is 16.93 Cu (476 fF) at typical. The array gives 16.5 Cu, and the comparator load and switch diffusions add the rest.

### VREF decoupling

The reference reaches the IP through 200 ohm. Inside a conversion the largest draw comes at the bit-3 step, when the 8 or 9 units still at VREF on that side follow their top plate down by 8.5 or 7.5 LSB and pull about 29 fC from VREF. The decoupling capacitor was sized to keep this peak below one LSB on VREF (at least 2 pF), while 200 ohm times the capacitance stays under a twentieth of the 10 ns half period. Three MIM plates of 20 x 20 um give 2.44 pF and a recovery time constant of 0.49 ns. A MIM capacitor is used because VREF lies below the nfet threshold, so an nfet gate capacitor would be depleted. The reset before evaluation draws more (up to about 0.11 pC) but recovers with the same time constant while precharge still holds the lines.

## Testbench

The testbench (bench cdac) drives BL and BLB through 200 ohm, each line with a 50 fF MIM capacitor for the bare bitline. VREF comes through 200 ohm from 0.256 V. SAMPLE, DOFS and the DAC inputs are driven by sky130_fd_sc_hd__buf_2 cells from 150 ps edges on the 20 ns schedule of the sequencer. Each top plate is loaded by a 2.4/0.5 um nfet gate (about 10 fF) that stands in for the comparator.

| Time (ns) | Event |
|---|---|
| 10 to 30 | BL falls by 240 mV at 12 mV/ns, BLB stays at VDD |
| 40 | SAMPLE opens |
| 50 | DOFS rises |
| 70, 90, 110, 130 | DACP3, DACN2, DACP1, DACN0 rise |
| 150 to 170 | BL is pulled to 0 V and back, as in a write, with SAMPLE open |
| 180 | DACN3 rises, so that both bit-3 groups are measured |

To run it, build the cells and start one corner:

```
make build/spice/sample_switch.spice build/spice/dac_switch.spice
signoff sim signoff/sylmac.toml cdac --corner tt
```

| Figure | Meaning |
|---|---|
| track_mv | Top-plate difference minus line difference, 0.1 ns before SAMPLE opens |
| sampled_mv | V(TOPP) - V(TOPN) 5 ns after SAMPLE opens |
| injection_mv | sampled_mv minus the line difference |
| offset_mv | Change made by DOFS |
| offset_units | offset_mv / lsb_mv |
| step3_mv to step0_mv | Change made by each group, taken 10 ns after its edge. step3_mv is the TOPP group of 7.5 units. lsb_mv is step0_mv. |
| step3n_mv | Change made by the TOPN bit-3 group of 8.5 units |
| msb_split_units | (step3n_mv - step3_mv) / lsb_mv, twice the offset added after the sign decision |
| ctop_units | C(top) / Cu, from VREF / lsb_mv |
| settle_ns | Worst time, from the control edge at the buffer input, for a step to stay within 0.1 LSB of its final value |
| vref_peak_mv | Largest VREF dip during the conversion |
| vref_kick_mv | Worst VREF error at the end of a half period |
| write_kick_mv | Largest change of the held difference during the write |

## Results

All figures come from the schematic, without mismatch, with `signoff sim signoff/sylmac.toml cdac --corner CORNER`, and each corner takes about 13 s.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| track_mv | -0.019 | -0.50 | -0.001 | -0.013 | -0.047 |
| sampled_mv | 240.7 | 240.1 | 240.9 | 240.7 | 240.7 |
| injection_mv | 0.72 | 0.14 | 0.85 | 0.73 | 0.68 |
| offset_mv | 3.68 | 3.87 | 3.48 | 3.68 | 3.68 |
| offset_units | 0.243 | 0.256 | 0.230 | 0.243 | 0.243 |
| step3_mv (TOPP, 7.5 units) | 113.3 | 113.6 | 112.9 | 113.4 | 113.3 |
| step3n_mv (TOPN, 8.5 units) | 128.5 | 128.8 | 128.1 | 128.5 | 128.5 |
| msb_split_units | 1.004 | 1.003 | 1.002 | 1.004 | 1.003 |
| step2_mv | 60.48 | 60.54 | 60.40 | 60.48 | 60.47 |
| step1_mv | 30.23 | 30.26 | 30.14 | 30.23 | 30.23 |
| step0_mv | 15.12 | 15.13 | 15.13 | 15.12 | 15.12 |
| ctop_units | 16.93 | 16.91 | 16.92 | 16.93 | 16.93 |
| settle_ns | 1.29 | 1.66 | 1.03 | 1.24 | 1.37 |
| vref_peak_mv | 6.48 | 6.49 | 6.44 | 6.53 | 6.40 |
| vref_kick_mv | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| write_kick_mv | 0.010 | 0.002 | 0.16 | 0.032 | 0.002 |

The steps keep the 8 : 4 : 2 : 1 ratio within 0.05 % at tt, ss, sf and fs. At ff the held difference drifts by about 3.3 uV/ns through the off pfet on the BLB side, and the step figures show it as a ratio error of up to 0.4 %. Over a 100 ns hold the drift amounts to 0.35 mV (0.02 LSB). At ss the injection figure includes the 0.48 mV that is still unsettled before the opening.

The same bench was run at the crossings of the supply and temperature ranges, with `--at vdd=V --at temp=T` added to the command. These runs and the mismatch samples below were made on the earlier array, with a half-unit offset plate and equal bit-3 groups, and were not repeated on the present one.

| Corner, supply, temperature | injection_mv | offset_mv | step0_mv | settle_ns | write_kick_mv |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C | 0.86 | 7.35 | 15.09 | 1.22 | 0.16 |
| ss, 1.62 V, 85 C | 0.34 | 7.72 | 15.16 | 1.88 | 0.033 |
| sf, 1.62 V, -40 C | 0.49 | 7.55 | 15.11 | 1.41 | 0.002 |
| fs, 1.98 V, 85 C | 0.72 | 7.54 | 15.14 | 1.32 | 0.14 |

Five mismatch samples at tt (`--samples 5`) gave injection_mv from 0.68 to 0.76, offset_mv from 7.54 to 7.57 and step0_mv from 15.08 to 15.13.

## Limitations

- The offset plate is 0.256 LSB at ss and 0.230 LSB at ff, because the edge bias of the high and low capacitor corners changes the small plate more than the unit. The half units of the bit-3 split hold 0.50 LSB within 0.5 % at every corner.
- The bench line sources are stiff, so the top plate settles through the switch against all of C(top). In the column the bitline floats after evaluation and the top plate settles faster, which makes track_mv a pessimistic figure.
- vref_kick_mv prints between 1e-6 and 1e-4 mV. If it is ever held to a row, list it in the bench's as_printed, because the value looks like a missing unit prefix.
- The kit MIM model has no bottom-plate parasitic, and no wire load is placed on TOPP or TOPN. The estimated wire loads will raise C(top) and lower the step for a given VREF.
