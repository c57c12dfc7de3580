# Crossings

The locked corners pair slow devices with cold and the low supply, and fast devices with hot and the high supply. The crossings below pair them the other way, and pair the passives against the transistors, so that a block that works only at the matched ends shows up. Each block's shortest bench was run once at every crossing with `make crossings`, which runs `signoff sim benches/crossings.toml BENCH --corner CROSSING` for each bench and crossing. These runs are outside CI. All figures are from the schematic, column included, with estimated wire loads.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| sf_cold_low | sf | 1.62 V | -40 C | typical |
| fs_hot_high | fs | 1.98 V | 85 C | typical |

## Results

| Block | Bench and figure | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low | sf_cold_low | fs_hot_high | Result |
|---|---|---|---|---|---|---|---|---|
| bitcell10t | cell_current, read current (uA) | 0.290 | 0.507 | 0.513 | 0.286 | 0.503 | 0.325 | 0.71 to 1.27 times the 0.401 uA at tt, inside the 0.5 to 2 budget |
| bitcell10t | hold, margin | 270 | 1833 | 1755 | 238 | 161 | 2338 | at least 10 everywhere |
| bitcell10t | hold, stored-high sag after 1 ms (%) | 0.006 | 0.002 | 0.002 | 0.009 | 0.011 | 0.002 | at most 10 % everywhere |
| bitcell10t | write_ratio, load over access current halfway through a write | 0.29 | 0.43 | 0.42 | 0.29 | 0.23 | 0.47 | every write completes (access) |
| write_driver, bitcell10t | access, write_ns, later stored node of two writes | 17.3 | 23.4 | 20.8 | 22.4 | 21.7 | 21.7 | both nodes reach 10 % and 90 % of VDD, read back right |
| wl_driver, wl_array | access, sixteen-row wordline rise (ns) | 3.06 | 1.74 | 1.82 | 2.55 | 3.72 | 1.81 | settles within the 10 ns before evaluation |
| precharge, column | access, read_ns to a 50 mV split | 116 | 53 | 65 | 91 | 59 | 89 | works |
| column, sample_switch, cdac | lsb, LSB (mV) | 15.5 | 33.9 | 25.5 | 20.7 | 27.6 | 20.9 | 0.68 to 1.49 times typical |
| column | lsb, lowest line at sixteen counts (V) | 1.76 | 1.09 | 1.62 | 1.29 | 1.16 | 1.70 | above VWL (0.85 V) everywhere |
| cdac, dac_switch | cdac, offset plate (units) | 0.256 | 0.230 | 0.255 | 0.231 | 0.243 | 0.243 | quarter unit within 0.02 |
| cdac, dac_switch | cdac, held top plate (units) | 16.92 | 16.92 | 16.88 | 16.97 | 16.93 | 16.90 | within 0.3 % of tt |
| comparator | comparator, wrong decisions of 20 | 0 | 0 | 0 | 0 | 0 | 0 | works |
| comparator | comparator, decision time for 1.5 mV (ns) | 2.28 | 2.40 | 1.76 | 3.56 | 2.56 | 2.32 | within the 5 ns budget |
| wl_array | rail, VWL away from its level (%) | 0.0000003 | 0.0003 | 0.0006 | 0.0000003 | 0.0000003 | 0.0003 | at most 1 % |

No block stopped working or missed a row at a crossing. Two figures move far enough to note. At ff_hot_low the LSB is 1.49 times typical and sixteen counts take the line to 1.09 V, which is still 0.24 V above VWL, so the stored-high access devices stay off. The sixteen-row wordline rise takes up to 3.7 ns at sf_cold_low against 1.8 ns at fs, because sf slows the pfet that pulls each wordline up, and it still ends well inside the 10 ns between the wordline rise and the start of evaluation.

These runs were made before the wordline array was drawn and before VREF became 0.448 V, and were not repeated. benches/crossings.toml still simulates every block from its schematic, and since the wordline array's wire estimate left spice/wire_loads.spice its crossing runs carry no wordline wire load.

## The double-tail comparator and the sign at the crossings

The comparator was replaced after the runs above, so its block bench and the shortest whole-circuit bench, sign_mismatch on the nominal die, were run at every crossing with `signoff sim benches/crossings.toml BENCH --corner CROSSING` at commit fb1ed5a. Both simulate every block from its schematic, the column included, with estimated wire loads, and sign_mismatch runs at reltol 1e-4. `make crossings` now runs sign_mismatch too.

| Block | Bench and figure | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low | sf_cold_low | fs_hot_high | Result |
|---|---|---|---|---|---|---|---|---|
| comparator | comparator, wrong decisions of 20 | 0 | 0 | 0 | 0 | 0 | 0 | works |
| comparator | comparator, decision time for 1.5 mV (ns) | 6.02 | 4.82 | 3.48 | 9.34 | 5.78 | 5.16 | every strobe resolved within the 9.8 ns high half |
| comparator | comparator, supply current with CLK low (uA) | 0.00004 | 0.0070 | 0.0082 | 0.00002 | 0.00002 | 0.013 | no static current |
| whole circuit | sign_mismatch, s = +1 and -1 with the wrong sign | 0 | 0 | 0 | 0 | 0 | 0 | works |
| whole circuit | sign_mismatch, smallest input before any strobe of the s = +1 conversion (mV) | 9.41 | 4.82 | 4.14 | 7.52 | 1.20 | 8.38 | |
| whole circuit | sign_mismatch, the same for the s = -1 conversion (mV) | 9.41 | 4.82 | 15.4 | 15.2 | 12.1 | 14.8 | |

The comparator's worst decision is the bench's 1.5 mV input at a 1.25 V common mode, below the lowest common mode of a conversion at these supplies. At ss_rc_low it takes 9.34 ns, within 0.5 ns of the end of the high half, so that crossing is the one to watch if the tail changes. The sign of s = +1 and -1 holds at every crossing. The smallest input of a conversion is taken over all five strobes, so at the large gains of sf_cold_low and ff_rc_high it falls at a code boundary of the s = +1 conversion, not at its sign.
