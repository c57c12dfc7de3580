Design review
=============

The plan of SYLMAC was reviewed before design by reviewers who had only the specification and the plan, and who worked concrete failing cases through it by hand. A second review of the plan and the specification added four cases, a review of the first circuit and of the plan for the layout and the model added nine more, and a review of the drawn column, the model and the plan for drawing the analog core added twelve. The tables keep each finding with its severity, the fix or the reason for none, the run that covers it and the result of that run in this project. The first two tables give the results of the first circuit, from its schematic with estimated wire loads. The third gives the results of the circuit as it stood when its column was first drawn and simulated from its extraction. The fourth gives the results with the column and the wordline array extracted. The last two keep the reviews of the plans for the sign margin and the code gain and of the comparator chosen for them, with the results of the circuit as it stands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - SAMPLE opened while the wordlines were still up, so sixteen cells could pull the bare bitline below VWL and flip an opposed cell.
     - Serious
     - The wordlines fall at the C1 falling edge and SAMPLE opens at the C2 rising edge.
     - disturb, through the conversion sequence with sample_switch and cdac attached: 0 flips in 30 mismatch samples at ff and at ss, lowest stored-high node 1.47 V (ff) and 1.30 V (ss).
   * - R2
     - A short access device at VWL gave several uA, and in weak inversion its mismatch exceeded 100 %.
     - Serious
     - Access device 0.42/10 um at VWL = 0.85 V, 0.2 to 0.35 V over threshold.
     - cell_current and cell_spread: 0.382 uA at tt, 1.5 to 2.0 % sigma over 64 cells.
   * - R3
     - The gain over corners from a fixed VWL was 0.02 to 7 times typical.
     - Serious
     - The long access device near its zero-temperature-coefficient bias.
     - cell_current at all five corners: 0.68 (fs) to 1.27 (sf) times typical; dotproduct sign and monotonic rows at every corner: 0 sign errors and 0 falling steps at tt, ss, ff, sf and fs.
   * - R4
     - Integer dot products sat on the conversion thresholds, and the planned noise source was an ideal source inside the IP.
     - Serious
     - An offset capacitor on TOPN switched from VREF to VSS after SAMPLE opens. It was 0.5 Cu in the first circuit (case 2 below) and is split into a quarter unit before the sign decision and a half unit after it since R14.
     - function, dotproduct and latency; latency reports every decision resolved before its latch edge at ss, -40 C and 85 C.
   * - R5
     - The skew corners were the reverse of this kit's.
     - Serious
     - sf is fast nfet and slow pfet at 1.98 V, 85 C; fs is slow nfet and fast pfet at 1.62 V, -40 C.
     - The locked corners; hold margin 41 at sf, 1.98 V, 85 C (hold bench).
   * - R6
     - VWL drooped during evaluation by several mV through 200 ohm and bent the transfer.
     - Serious
     - The wordlines rise at the C0 rising edge, 10 ns before evaluation, with 4 pF of on-chip decoupling.
     - dotproduct prints the VWL droop at the start of evaluation: 0.03 to 0.07 mV over the five corners.
   * - R7
     - An nfet or transmission gate from VWL stalls the wordline at fs, 1.62 V, -40 C.
     - Serious
     - Inverter drivers on the local rail VWLR. A plain pfet there was nearly off at ss, -40 C as well, so the pull-ups and the VWL rail switch are low-Vt pfets.
     - access: sixteen-row wordline rise of 1.3 ns at fs, 1.62 V, -40 C against a 2 ns budget.
   * - R8
     - A clock stopped with the wordlines up erased the active weights.
     - Minor
     - One idle state, forced by RST_N, in which the wordlines are low and precharge is on. CLK stops only there.
     - logic reset test: 0 unknown outputs; standby reads every weight back after a 2 us clock stop: 0 read-back errors at ff.
   * - R9
     - VREF was computed from the line capacitance instead of the held top plate.
     - Minor
     - VREF is set so that one DAC unit equals the typical bitline step, from the lsb bench.
     - lsb bench at tt: LSB 20.98 mV, DAC unit 14.26 mV at 0.262 V, so VREF = 0.385 V; code_error at tt: 0, every code equals min(s, 15).
   * - R10
     - A write with SAMPLE closed swung the CDAC and kicked VREF.
     - Minor
     - SAMPLE is open whenever the write driver is on.
     - cdac bench: the held top plates move by at most 0.16 mV during a rail-to-rail write; dotproduct writes before every value.
   * - R11
     - The standby figure left out the logic.
     - Minor
     - idd_ua counts the interface buffers on VDDL. The synthesized sar_control is not in the standby bench yet.
     - standby at ff: 0.13 uA with the interface buffers. The synthesized logic stands on the pending list.
   * - R12
     - Smaller corrections to the cell current, the latency corners and the CI time.
     - Minor
     - 0.375 uA cell current target; the latency row runs ss at -40 C and 85 C.
     - latency: 149.9 ns at both temperatures.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The hold margin was set at 1.98 V only, while a load biased from a supply divider loses a decade or more at 1.62 V, 85 C.
     - Serious
     - The divider foot is an nfet gated by the wordline. In hold its leakage, mirrored into the load, tracks the driver leakage, so the margin depends little on the supply. Rows hold_margin and hold_sag run at sf and ff, 85 C, at 1.62 V and 1.98 V, with a 1 ms hold.
     - hold: margin 33 to 62, stored-high node down by at most 0.06 % after 1 ms.
   * - 2
     - With a quarter-LSB offset and a gain of 0.5, s = +1 converted to code 0, which has no sign.
     - Serious
     - The offset capacitor was made 0.5 Cu, so the code was floor(g s + 0.5) and s = +1 stayed positive down to a gain of 0.5. The measured gain floor is 0.68 at fs. The sign row counts code > 0 for s > 0 and code < 0 for s < 0. R14 later split the offset.
     - dotproduct sign row at every corner: 0 sign errors and 0 falling steps at tt, ss, ff, sf and fs.
   * - 3
     - The n-well of the VDD-side rail switch sat on VWLR and was forward biased by VDD - VWL outside writes.
     - Serious
     - That pfet's n-well is on VDD. The wells of the VWL-side switch and of the driver pull-ups stay on VWLR.
     - rail bench, row vwl_rest (VWL within 1 % of its level with WRITE low) at every corner: at most 0.0006 % (ff). With the n-well on VWLR, as planned, the same bench gave 3.7 % at tt and 15 % at ff, with 157 uA and 652 uA pushed back into the VWL source; that connection is kept as the planted fault rail_well_on_vwlr, which must fail vwl_rest.
   * - 4
     - The user could not tell whether a START or WE pulse was accepted.
     - Serious
     - A READY output is high exactly when START or WE will be accepted at the next rising edge. WE wins when both are high. DONE falls when START is accepted.
     - logic bench: 0 failures over 92 conversions and 82 writes, including both-high and refused pulses.

Review of the first circuit, the layout plan and the model plan
---------------------------------------------------------------

The first circuit was reviewed as netlists, benches and waveforms, and the plan for drawing the column and for the model was worked through with concrete cases. Unless a result says otherwise, it comes from the present circuit with the column extracted, run with `signoff sim signoff/sylmac.toml BENCH --corner CORNER` (or `signoff/column.toml` for the column's own row).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R13
     - The power bench used random, half-active inputs. With every input active the first circuit drew 61.1 uW at tt, because each selected cell's divider foot was fully on at VWL and its load fed the stored-low node with about 7 uA.
     - Serious
     - The power bench selects every row in each conversion with a checkerboard of weights, which draws most of the patterns compared in the analog power write-up. The foot is a 0.42/6 um nfet that sinks only 0.7 uA at VWL, the diode is 0.42/2 um so that the load gate recovers within ns, and the loads are low-Vt 0.42/8 um pfets, which keep the hold margin.
     - power at tt: 42.5 uW with every input active (VDD 38.2, VWL 3.9, VREF 0.4 uW). hold at sf and ff, 1.62 V and 1.98 V: margin 121 to 1833 (schematic cell). standby at ff: 1.62 uA.
   * - R14
     - At fs the code gain is 0.68, so with a half-unit offset s = +1 and s = -1 lay 3.8 mV from their thresholds against a comparator offset sigma of 3.4 mV. Two of 16 mismatch samples read s = -1 as 0.
     - Serious
     - The offset is split. A quarter-unit plate on TOPN moves before the sign decision, and the bit-3 groups are 7.5 units on TOPP and 8.5 units on TOPN, so that the later decisions see three quarters of a unit. s = +1 and s = -1 then lie (g - 0.25) LSB from their thresholds.
     - Project row sign_mismatch (one active row, fs and ss, 16 fixed-seed samples). On the schematic with the first cell: 0 sign errors at both corners. On the extracted column with the present cell: sample 14 reads s = -1 as 0 at fs and at ss with 9.9 and 8.6 mV at the sign decision, and the other 15 samples hold. Not closed: the row stands pending with three recorded attempts, and a comparator whose offset is its input pair's is the next way in.
   * - R15
     - .ci/run took 53 to 71 minutes before the extracted column, its analog configuration and the sign row were added.
     - Serious
     - ngspice's analog time-step tolerance is restored under d_cosim, steps may reach 4 ns, every program has one reset cycle and stops after the last DONE, and the ripple bench groups its phases by dot product (28 writes instead of 96).
     - The CI time write-up gives the cost of every bench before and after. The last .ci/run time is in the README.
   * - R16
     - The access bench timed only the falling stored node of one write.
     - Minor
     - Both stored nodes are timed for writes of both values, and write_ns is the later.
     - access at all five corners: 21.0 to 24.2 ns, set by the rising node, which finishes through the load about 1 to 4 ns after the 20 ns write wordline falls. The falling node takes 10.2 to 12.6 ns.
   * - R17
     - Nothing said whether stability or start-up rows apply.
     - Minor
     - The README states that SYLMAC has no feedback amplifier and no self-biased block and names what is biased from outside.
     - README.
   * - R18
     - Probes of the column's inner nets built in a control loop, or reached through an instance inside another, are not renamed once the column is extracted.
     - Serious
     - Every probe of a cell node is written out through an instance at the top of its deck (disturb, access, lsb). The layout fault is aimed at LVS.
     - test_benches_write_inner_probes_out_by_name. column_disturb and disturb on the extracted column. The layout fault cross_coupling_short_of_gate fails the column's LVS.
   * - R19
     - Each count carries about 7.5 mV of charge moved at the wordline edges, which a model of current, window and capacitance alone misses, and the LSB and VREF typed into the benches can drift from the circuit.
     - Serious
     - Project rows lsb_typed and vref_typed hold the lsb bench at tt, on the extracted column, within 2 % of the typed LSB and of the DAC step. The model takes the charge that each active cell moves as its wordline falls from its own block run with both lines held (the edge deck of the model bench), about 4.9 fC from the matching line and 0.34 fC from the other at tt.
     - lsb at tt. model_agreement on the extracted column at tt (model bench).
   * - R20
     - Disturb on a bare column tests a circuit that never occurs.
     - Serious
     - column_disturb runs the whole-circuit disturb deck (wordline drivers at VWL, write driver, sampling switches, CDAC, comparator, kit buffers, the conversion's own sequence) with the drawn column extracted and its neighbours as schematics.
     - column_disturb at ss and ff, 30 samples each, in the column's configuration.
   * - R21
     - The routed sar_control in the standby bench would triple its devices and pass the run time-out.
     - Serious
     - The standby bench runs the synthesized sar_control as kit cells, which `make all` builds once from the flow's synth stage. Its weights are set by initial conditions and one conversion, then the clock stops. The read-back of every weight after a clock stop stays in the readback bench on d_cosim.
     - standby_current at ff, and the project row readback. Both benches' CPU time is in CI time.

Review of the drawn column, the model and the plan for the analog core
----------------------------------------------------------------------

The landing with the drawn column and the model was read as netlists, benches, run logs and documents, and the plan for drawing the rest of the analog core was worked through with concrete cases. Results come from the circuit with the column and the wordline array extracted and the other blocks as schematics, run with `signoff sim signoff/sylmac.toml BENCH --corner CORNER` (or `signoff/column.toml`), unless a result names another run. The model bench, power and sign figures are from the CI run of commit bbd96e9.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R22
     - The column's analog configuration listed undrawn cells, because its disturb deck was the whole-circuit deck, and such a row fails by the rules of the analog kind. The pending row blamed signoff for it.
     - Serious
     - signoff/column.toml lists only drawn cells (column, bitcell10t, precharge, wl_driver and wl_array). Its disturb deck drives the extracted column from the extracted wordline array through the conversion's own sequence, with PRE_N and the enables from kit buffers and each line loaded by the held top plate through a transmission gate. Two project rows fail a wordline below 0.99 VWL at the start of evaluation and a line below VWL. The 'tool:' row is gone.
     - column_disturb, column_wordline_start and column_line_low at ss and ff, 30 samples each: 0 flips, lowest wordline 0.99896 VWL (ss) and 0.99944 VWL (ff), lowest line 469 mV (ss) and 679 mV (ff) above VWL. `signoff run signoff/column.toml` ends in SIGNOFF PASS (commit c5eacc7).
   * - R23
     - The comparator's offset was measured only at tt, with ideal sources, and its floating tail carried a history from one strobe to the next. The lsb bench that sets VREF kept the comparator in reset.
     - Serious
     - An offset run of 30 comparators, each on its own capacitor pair switched by kit transistors, finds every trip point at VDD and at VDD - 0.16 V after a strobe of +160 mV and of -160 mV. The model bench runs it at every corner that it runs. The lsb bench strobes the comparator in C3 and C4 and takes the DAC unit of both halves after a strobe, which gave a DAC unit 7 % below the old one, so VREF is now 0.448 V. Three double-tail comparators were tried as the successor and not kept (Comparator, Attempts).
     - Model bench, offset of the StrongARM at VDD (sign decision): sigma 3.83, 4.30 and 3.78 mV at tt, ss and fs; at VDD - 0.16 V: 2.68, 2.45 and 2.34 mV; mean and history error together 0.81 to 0.95 mV. dotproduct at tt: every positive code exact, s = -16 to -5 one high (code_error 1). sign_mismatch at fs and ss, 30 samples each: 0 sign errors.
   * - R24
     - The latency check read CMPP and CMPN, which hold the previous decision, so a strobe that never regenerated counted as resolved.
     - Serious
     - Each strobe is judged on DECP and DECN, probed as xdut.xcomparator.decp and decn, which must be exactly one high and one low 0.2 ns before the latch edge. The latency bench prints the unresolved decisions as a figure, held to 0 by the project row latency_resolved, and prints no conversion time after one. The planted fault comparator_tail_starved draws the comparator's tail ten times too long.
     - conversion_time and latency_resolved at ss, -40 C and 85 C: every decision resolved, 149.9 ns. With the fault, 1 of 35 decisions is unresolved at ss, 85 C, latency_resolved fails and conversion_time has no figure. Measurement tests: both latch nodes low, both high, and a missing latch node.
   * - R25
     - The cdac bench loaded the top plates with small nfets at VREF = 0.256 V, so its C(top) was about 8 % light.
     - Minor
     - The cdac bench is loaded by the comparator itself, clocked through a kit buffer as in a conversion, at the typed levels.
     - cdac at tt (commit e34fafd, VREF 0.418 V): DAC unit 22.64 mV, C(top) 18.47 units, bit-3 split 0.975 units, offset 0.295 units, settling 3.1 to 5.2 ns over the corners.
   * - R26
     - After a write the write driver left one data device on one line only, which shifted s = 0 towards code 1.
     - Minor
     - The enable devices sit next to the lines and the data devices at the supplies, so both lines see the same off device.
     - dotproduct at every corner (commit 0f91fe2): s = 0 reads 0 at every corner, where it read 1 at sf before. sign_mismatch, which had one failing sample of 16 at fs and ss, now holds 30 of 30 at both.
   * - R27
     - The standby row rests on ngspice's leakage of the kit cells, which is about 25 times below their Liberty figure.
     - Minor
     - A leakage bench simulates inv_1 and dfrtp_1 at the Liberty's own corner (ff, 1.95 V, 100 C) in every input state. The datasheet states that the standby row rests on the kit's SPICE models, and gives the Liberty bound.
     - leakage (commit e205241): the Liberty lies 9 to 39 times above ngspice for inv_1 and 21 to 31 times for dfrtp_1. With the Liberty figures the standby current would be about 4.4 uA, under the 5 uA limit.
   * - R28
     - A margin of 5 to 8 mV against a comparator of 1.5 mV sigma, 1 mV mean and 1 mV history is only 3.7 sigma.
     - Serious
     - The project row model_sign_margin holds margin - |mean| - |history| at least 5 times the random sigma at ss and fs. The model takes s = +1 against the threshold of code 1 (it had taken the sign threshold, half a unit too far), and the comparator's figures at each decision's common mode from the offset run.
     - Not met. model_sign_margin: 2.17 sigma at ss and 2.66 at fs with the StrongARM, pending with three recorded attempts. sign_mismatch with 30 samples holds at both corners on the transistors.
   * - R29
     - The column's own row, driven by kit inverters on a VWL rail, would hardly move the lines.
     - Serious
     - The wordline array is drawn (layout/wl_array.tcl) and drives the column in its row, and the deck fails a wordline below 0.99 VWL at the start of evaluation.
     - column_wordline_start at ss and ff (R22). The array is clean in KLayout and Magic and matches in LVS.
   * - R30
     - Circuit faults on a drawn block act only on its schematic, which the benches no longer simulate.
     - Serious
     - rail_well_on_vwlr makes the same slip in spice/wl_array.spice and in layout/wl_array.tcl and rebuilds both. The comparator and the CDAC are not drawn yet, so their faults still patch their schematics.
     - vwl_rest on a patched copy: 4.12 % at tt against 1 %, with LVS still matching.
   * - R31
     - Offset runs at three corners, two common modes and a history strobe, and 30 sign samples, would break the CI time.
     - Serious
     - One deck holds all 30 comparators and searches both common modes and both history signs in turn. It runs inside the model bench, beside its other decks.
     - CI time in the README and in CI time.
   * - R32
     - The lsb bench and the model's path deck would keep the wordline array's wire estimate once the array is drawn.
     - Serious
     - Both instantiate wl_array by name, so they simulate its extraction, and its wire estimate is gone.
     - lsb_typed and vref_typed at tt, and model_agreement at tt (the decks written by signoff include the extracted array).
   * - R33
     - A comparator made quieter by area alone would take the power row to about 66 uW.
     - Serious
     - The power bench prints the energy per conversion of each block from a metered copy of the top level, and project rows hold the total to 8 pJ and the comparator to 1 pJ.
     - power at tt: column 3.24, comparator 3.21, wordline array 1.14 on VDD and 0.79 on VWL, CDAC, sampling switches and write driver 0.26 pJ, 8.64 pJ in all (43.2 uW). The energy rows are not met and are pending. The double-tail attempts reached 1.1 to 1.7 pJ.

Review of the plans for the sign margin and the code gain
---------------------------------------------------------

Three plans were reviewed after the table above: deciding off the rail with a common-mode step of the DAC, a window timed by a replica, and a shared ratiometric reference. The first two were set aside, and the reference follows the comparator, so several findings are covered by no run yet. Results come from `signoff run signoff/sylmac.toml` at commit 9150b16 unless a result names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R34
     - Switching one side at a time moves the common mode by 7.5 units over the conversion, above the plan's ceiling at ss with a 35 mV LSB.
     - Serious
     - Set aside with the common-mode step.
     - Not applicable, the step is not built.
   * - R35
     - The 7.5 and 8.5 unit bit-3 groups read s = +1 as 0 once the lower side is raised.
     - Serious
     - Set aside with the step. Any later change of the switching keeps s = +1 and -1 at a gain of one.
     - The model's tests of the thresholds and of the plate errors (tests/test_model.py), and the sequencer's bench: pass.
   * - R36
     - A step of the DAC before the sign decision adds its capacitor mismatch, 1.58 mV, to the sign's offset.
     - Serious
     - The sign decision keeps only the quarter-unit offset plate, and the model's sign margin counts the mismatch of every plate switched before each decision with the kit's expression: 0.09 mV at the sign decision and 0.67 mV at the last one (0.030 units).
     - model_sign_margin: 7.42 sigma at ss and 7.74 at fs.
   * - R37
     - 1.5 mV and 1 pJ cannot both be met by a StrongARM at the gain as built.
     - Serious
     - A double-tail whose offset is set by its input pair, with its latch behind a gain of 9 to 17 (Comparator).
     - Offset run: 1.13 to 1.23 mV at VDD at tt, ss and fs. comparator_energy: 1.43 pJ, not met, pending with three recorded attempts.
   * - R38
     - A 35 mV LSB leaves the lowest line 82 mV above VWL at ff, 1.62 V, 85 C.
     - Minor
     - The LSB stays at most 25 mV, and the headroom is stated at ff and at that crossing on a correctly loaded line.
     - column_line_low and column_line_low_crossing: 523 mV at ff (lowest of 30 samples) and 135 mV at ff, 1.62 V, 85 C above VWL at an LSB of 22.53 mV (CI run of commit b3e1bde), so the LSB cannot grow within the 0.2 V rule.
   * - R39
     - The wordline-fall charge is not timed by a replica, so the code gain stays outside 10 % at ss and ff.
     - Serious
     - The reference is made from a replica of the whole cycle.
     - Not built. The reference follows the comparator.
   * - R40
     - At ss the sequencer's time-out, not the replica, would end evaluation.
     - Serious
     - Set aside with replica timing.
     - Not applicable.
   * - R41
     - A StrongARM resized for 1 pJ cannot reach 2.5 mV at the VDD common mode.
     - Serious
     - The StrongARM is replaced by a decision stage that keeps the latch's mismatch behind gain at the VDD common mode.
     - Offset budget by device: the latch gives 0.55 to 0.71 mV of 1.05 to 1.15 mV at tt, ss and fs, and 0.93 to 1.07 mV at ff and sf. model_sign_margin and comparator_energy as in R37.
   * - R42
     - Replica cells have no defined stored value.
     - Serious
     - Replica cells hold their state by construction.
     - Not built.
   * - R43
     - An asynchronous end of window re-opens the wordlines.
     - Serious
     - Set aside with replica timing.
     - Not applicable.
   * - R44
     - The reference widens the sign margin at ss only from 9.1 to 10.8 mV.
     - Serious
     - The comparator with at most 1.3 mV of random sigma comes first.
     - model_sign_margin: 7.42 sigma at ss and 7.74 at fs. sign_mismatch: 0 errors in 30 samples at fs and at ss, smallest inputs 8.32 mV (ss) and 9.21 mV (fs).
   * - R45
     - The headroom behind a larger LSB came from an overloaded line in column_disturb.
     - Serious
     - Each line is loaded by a stand-in of the measured C(top), 18.22 units, of which only the DAC's 16.5 units are MIM, and a row runs at ff, 1.62 V, 85 C.
     - column_line_low and column_line_low_crossing in signoff/column.toml, as in R38.
   * - R46
     - A buffer of 3 uW cannot hold VREF within 1 % at each strobe.
     - Serious
     - The buffer is sized from the CDAC's measured draws, and the comparator's energy makes room for it.
     - Not built. The comparator takes 1.43 pJ, and the conversion 6.82 pJ (34.1 uW), so about 16 uW remain under the 50 uW limit.
   * - R47
     - A drop taken against VDD carries the supply ripple into VREF.
     - Serious
     - The drop is V(RBLB) - V(RBL).
     - Not built.
   * - R48
     - A clocked sequencer cannot see a clock stop, a long idle or a change of mode.
     - Serious
     - A standby input captured by a flip-flop with an asynchronous set.
     - Not built.
   * - R49
     - A first-order filter of eight conversions needs about 46 settling cycles.
     - Minor
     - The settling count copies each drop straight onto the held node.
     - Not built.

Review of the chosen comparator
-------------------------------

The chosen double-tail was reviewed before it ran in the whole circuit, against R23, R41 and R44, by a reviewer who had no part in its design. The reviewer ran block-level decks only. The comparator changed after the review: its tail capacitor and NOR latch were cut for energy as the review proposed, and once the whole circuit had shown the history of a floating common source (C6), COMMON was given a reset to VDD and its tail was resized.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - C1
     - At reltol 1e-3 a deck of eight conversions on the real CDAC decided 4 of 40 strobes with -5.6 mV on the plates the wrong way, and trip points moved by up to 6 mV against reltol 1e-4, because the floating top plates keep each time point's error.
     - Serious
     - The offset run, the lsb and cdac benches, sign_mismatch and latency run at reltol 1e-4. The other whole-circuit benches stay at 1e-3 for the CI time (note Floating top plates at the default tolerance).
     - model_sign_margin, sign_mismatch and latency_sign met at 1e-4. At 1e-3 dotproduct reads s = 0 as +1 at tt and -1 at ff, which no row judges.
   * - C2
     - The trip point moves with the DAC state by 1.8 to 3.0 mV after the bit-3 step.
     - Minor
     - None needed for the sign. The offset run leaves one bottom plate on VSS at its last-decision search.
     - Offset run: history error +0.32 to +0.37 mV at VDD - 0.16 V. Scratch deck on the real CDAC with the present tail: -3.42 and +2.58 mV after the bit-3 step, -0.73 mV at the sign decision (Comparator, Kick through the DAC state).
   * - C3
     - The first stage's gain at the latch's start is lowest at sf, and the offset budget exceeds 1.3 mV there.
     - Minor
     - None within the topology. The sign margin rule holds at ss and fs, where the code gain is lowest.
     - Budget by device: 1.43 mV at sf and 1.35 mV at ff (Comparator, Offset budget), and the offset run at sf and ff (Comparator, Offset at sf and ff).
   * - C4
     - The energy in real conversions is 0.98 to 1.18 pJ at tt against 1 pJ.
     - Serious
     - The tail capacitor was sized for the conversion's lowest common mode and the NOR latch pfets halved. The common-source reset of C6 then added the pair's channel charge at every strobe.
     - comparator_energy: 1.43 pJ, not met, pending with three recorded attempts (doc/attempts/comparator_4.md to _6.md).
   * - C5
     - The first strobe after a long idle missed the 5 ns budget at ss with a floating common source.
     - Minor
     - COMMON is reset to VDD at every strobe, so the strobe after an idle starts from the same state as any other.
     - Comparator bench: no error at any corner, residue about 0.015 mV.
   * - C6
     - With COMMON floating, the whole circuit read s = -16 to -12 two codes high at tt and s = -12 above -11 at ss, because a large input's channel charge stayed on the plates (note Floating common source leaves a strobe's channel charge on the plates).
     - Serious
     - COMMON is reset to VDD by its own pfet.
     - dotproduct: code_error 1 at tt and no falling step at any corner. lsb: the DAC unit after the full-scale strobe equals the unit after no input (22.53 mV).
