# Changes from the published cell

The cell is the voltage-divider-bias current-source 10T cell of "Energy optimization of 6T SRAM cell using low-voltage and high-performance inverter structures" (Reddy, Sailaja and Babulu, International Journal of Electrical and Computer Engineering, 2019), section 2.4, ported from 22 nm at 0.5 to 1 V to SKY130 nfet_01v8, pfet_01v8 and pfet_01v8_lvt at 1.62 to 1.98 V. The published cell is a memory that reads one row at a time. Here sixteen rows are read at once as current sources, which changes most of the sizing.

| Quantity | Published (22 nm) | SYLMAC (SKY130) | Reason |
|---|---|---|---|
| Access device | near-minimum | 0.42/10 um, gate at VWL = 0.85 V for computation | A 0.42/0.15 um device draws far more than the 0.4 uA that a 15 mV step needs in 20 ns, and the kit's mismatch expression gives it a threshold sigma of 55 mV. The long device gives 0.40 uA at tt with a current sigma of 1.7 % or less, and 0.67 to 1.29 times that over the corners. |
| Driver | near-minimum | 1/1 um | Its 8 fF gate steadies the opposite storage node, the read current raises the low node by about 2 mV, and its leakage is a few pA at 85 C. |
| Cell ratio (driver W/L over access W/L) | 1.3 | 24 | The access device is a current source, not a switch, so the cell ratio follows from the read current and no longer limits the read margin. Read SNM is 606 mV at tt and 647 mV at ss. |
| Pull-up ratio (load W/L over access W/L) | 0.75 | 1.25, low-Vt load | In a write the foot pulls the load gate low, so the load current is set by the load's own size. Halfway through a write the load carries 0.29 to 0.45 times the access current, so writes complete at every corner. |
| Divider | two transistors that fix the load gate bias, to save power against a fixed bias | pfet diode 0.42/2 um from VDD, nfet foot 0.42/6 um to VSS with its gate on the wordline | At VDD the foot sinks 9 uA and the load becomes a 1.3 to 2.6 uA source that lifts the written-high node while the wordline is high. At VWL the long foot sinks only 0.7 uA against the short diode, so the load gate stays near 0.6 V and a selected cell draws little from VDD. In hold the diode carries only the foot's leakage, and the load's lower threshold turns that into a load current 120 times the driver leakage or more at 85 C. |
| Wordline level | VDD for read and write | VWL for computation, VDD for writes | Sixteen rows on at once must draw 0.4 uA each and leave the stored-high side off. |

The first circuit had a 0.42/10 um diode, a 4/0.15 um foot and a plain 0.42/5 um load. Its foot was fully on at VWL, so every selected cell drew about 7 uA through its two dividers and into its stored-low node, and the analog power with every input active was 61 uW against the specification's 50 uW. The long foot keeps the load gate up during computation, and the low-Vt load restores the hold current that the weaker foot leakage would otherwise lose. The short diode recharges the load gate quickly after the wordline falls, which limits the charge that the load passes during that recovery. The last part of that approach is slow, and the low-Vt loads raise the standby current to 1.54 uA at ff, 85 C (standby bench), within the specification's 5 uA. The power figures are in Analog power, under Power by pattern and Power by phase.

## Figures behind the table

All figures are from the schematic, run with `signoff sim signoff/sylmac.toml BENCH --corner tt,ss,ff,sf,fs` on the benches named.

| Figure | tt | ss | ff | sf | fs | Bench |
|---|---|---|---|---|---|---|
| Read current at VWL = 0.85 V (uA) | 0.401 | 0.286 | 0.513 | 0.517 | 0.268 | cell_current |
| Current change over a 180 mV bitline swing (%) | 0.21 | 0.30 | 0.16 | 0.17 | 0.30 | cell_current |
| Load over access current halfway through a write | 0.37 | 0.29 | 0.42 | 0.31 | 0.45 | write_ratio |
| Write access (ns) | 8.6 | 10.2 | 7.6 | 8.2 | 9.5 | access |
| Read SNM (mV) | 606 | 647 | | | | snm |

The hold margin (load current with the stored-high node at VDD/2 over the driver leakage with it at VDD) is 121 at sf, 1.62 V and 1.98 V, 85 C, and 1755 to 1833 at ff, 85 C (hold, `signoff sim signoff/sylmac.toml hold --corner sf,ff --at vdd=1.62,1.98`). The stored-high node sags by 0.02 % or less in 1 ms there. At the cold corners the simulated leakage is the simulator's gmin floor of 1 pS times the node voltage rather than a device current, so the margin printed there says nothing about the cell. The read current spread over 64 separately drawn cells is 1.4 to 1.7 % sigma at tt in five mismatch samples (`signoff sim signoff/sylmac.toml cell_spread --corner tt --samples 5`). `make cell-current` repeats the cell figures.
