# CI time

Most of the time of `.ci/run` goes to the whole-circuit benches (function, dotproduct, ripple, latency, power and standby), which simulate the column, the analog blocks and the kit buffers around sar_control in ngspice, and to the disturb bench with its 60 mismatch samples. Every figure on this page comes from the schematic.

## Where the time goes

A whole-circuit run costs in proportion to its accepted time points. Every clock edge and every logic output edge sets a breakpoint, after which the step restarts near 10 ps and grows again, so each 10 ns half-cycle takes 30 to 55 points whatever the circuit does. A write takes three cycles and a conversion ten, so one write costs about a quarter of a conversion (at tt, 246 points against 917 before the changes below, 156 against 596 after).

The profile below was taken on the first 1300 ns of the dotproduct deck at tt (reset, sixteen writes and one conversion), run by plain ngspice on the deck that `signoff sim signoff/sylmac.toml dotproduct --corner tt` wrote, with `.option acct`, `rusage all` and `set num_threads=1` added. The CPU times were taken while other jobs loaded the machine to between 4 and 13, so compare the iterations rather than the seconds.

| Setting | Accepted points | Rejected points | Iterations | CPU time |
|---|---|---|---|---|
| as committed before (trtol 1 under XSPICE, steps up to 1 ns) | 5259 | 992 | 25223 | 86.9 s |
| `set xtrtol=7` | 3861 | 213 | 17114 | 67.1 s |
| `set xtrtol=7`, steps up to 4 ns | 3326 | 249 | 15692 | 61.4 s |
| `.option klu`, otherwise as before | 5261 | 1012 | 25356 | 75.7 s |

Device evaluation takes 70 % of the analysis time, matrix factoring 14 % and solving 7 %. Before the transient starts, every run also expands the kit's transistor subcircuits, which copies the model bins into each instance (166,000 lines for the 791 transistors of the whole circuit). That takes 15 to 18 s of CPU time per whole-circuit run and 2 s per disturb sample. A `perf` profile of the same deck puts d_cosim with Icarus (libvvp, ivlng) at 0.05 % of the samples and the bridges (digital.cm) at 0.03 %. The kit buffers around sar_control hold 386 of the deck's 791 transistors. With the 27 input buffers of sar_control (108 transistors) replaced by 1 ohm resistors in a copy of the profile deck with the new settings, the run took 36.6 s of CPU time against 47.8 s for the same deck with them, run side by side at a load of about 5 (13252 against 15692 iterations, 12.1 against 14.4 s of expansion). That copy is only a measurement, because it also takes the load of the sequencer's inputs off CMPP and CMPN.

Note that ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, which is what makes the rejected points and iterations so many. The whole-circuit benches now restore it with `set xtrtol=7` and allow steps up to 4 ns. KLU saved 6 to 13 % in the profile, but it was not compared on whole runs and is not used.

One disturb sample at ss took 32 s of CPU time at a load of 5.6, run by plain ngspice on the deck that signoff wrote, with the same additions. Its four transients take about 5 s each, with about 1250 accepted points in 220 ns, because the print step of 0.2 ns also caps the time step. A cap of 1 ns brought the sample down to 24.5 s but moved lowest_high_v from 1.3018 V to 1.3102 V, because the minimum is taken over coarser points, so the disturb deck keeps its steps.

## Changes

| Change | Benches |
|---|---|
| trtol 7 and steps up to 4 ns | function, dotproduct, ripple, latency, standby |
| One reset cycle and no idle lead cycle before the first write (the sequencer accepts a write one edge after reset) | all programs |
| The run stops one period after the last DONE instead of after the last conversion's C9 | function, dotproduct, ripple, latency, standby |
| Ripple phases grouped by dot product, 28 writes instead of 96, with one unmeasured conversion leading each group | ripple |
| Probes of the cell nodes written out by name | disturb |

The ripple bench still converts s = 0, +8 and -8 with all sixteen inputs, once clean and once at each of the four phases. Grouping the phases removed the writes between them. The lead conversion keeps the clean reference and the rippled conversions on the same history, because a conversion that follows writes samples up to 2 mV away from one that follows a conversion (see the note Ripple shift measured against a conversion with another history). The old s = 0 figure of 0.134 LSB contained that offset.

## Before and after

You can repeat each figure below with `signoff sim signoff/sylmac.toml BENCH --corner CORNER` on the bench named. They were made one bench at a time per tree, with up to three runs of this work and the jobs of others sharing the 8 cores. "Before" is commit 8533bbd, and "new program" is commit 5fcdc43, which has the new stimulus programs but not yet the new simulator settings. CPU time is the user time of the whole `signoff sim` command, and the load is the 1-minute load average when the run ended.

| Bench | Corner or samples | Before, CPU-min | After, CPU-min | Time points, before and after | Load, before and after |
|---|---|---|---|---|---|
| function | tt | 8.2 | 6.1 | 37460, 22999 | 2 to 6, 6.6 |
| function | fs | 8.8 (new program) | 6.4 | 37781, 21979 | 6.2, 6.6 |
| dotproduct | tt | 9.4 (old program), 14.6 (new program) | 7.1 | 42595, 42421, 26144 | 2 to 6, 5 to 6, 6.3 |
| dotproduct | fs | 10.4 (new program) | 7.4 | 43200, 25206 | 6.6, 6.7 |
| ripple | tt | 8.3 (old program), 7.2 (new program) | 3.7 | 38288, 24019, 15180 | 2 to 6, 10 to 13, 4 to 5 |
| ripple | fs | 6.3 (new program) | 4.1 | 24560, 14724 | 6.5, 6.7 |
| latency | ss at -40 C and 85 C, two runs | 5.9 (new program) | 3.4 | 20719, 12684 | 7.0, 5.9 |
| standby | ff | 7.0 (new program) | 3.7 | 21297, 12016 | 6.0, 5.9 |
| disturb | ff, 30 samples | 13.8 (`-j` default) | 9.5 (`-j 2`) | unchanged | 8, 7.5 |

The two dotproduct runs before the settings show how far the CPU time of one run moves with the load (9.4 and 14.6 minutes for the same number of points), so the time points are the better measure of a change. The disturb deck's transient is the same before and after, and the difference in its CPU time comes from the number of samples run at once. With the probes written out, flips and lowest_high_v are the same as before in every one of the 30 samples at ff and at ss (ss with `-j 1`: 9.5 CPU-minutes before and 9.6 after, at a load of about 6).

At tt and fs the codes of function, dotproduct and ripple are the same before and after the settings, conversion by conversion, and so are standby's codes at ff. The figures moved as follows:

| Figure | Before | After |
|---|---|---|
| ripple tt, shift at 0, +8, -8 (LSB) | 0.0135, 0.0342, 0.0325 | 0.0132, 0.0363, 0.0345 |
| ripple fs, shift at 0, +8, -8 (LSB) | 0.0120, 0.0265, 0.0277 | 0.0119, 0.0290, 0.0272 |
| largest change of one sampled difference, ripple tt and fs | | 0.25 mV (0.012 LSB) |
| latency ss, conversion_ns at -40 C and 85 C | 149.91, 149.89 | 149.88, 149.89 |
| standby ff, idd_ua | 0.12509 | 0.12528 |
| dotproduct, vwl_droop_mv at tt and fs (printed, no row) | 0.037, 0.032 | 0.027, 0.069 |

Note that at ss, -40 C the latency bench's codes for s = +8 and -8 moved from 5 and -5 to 6 and -6. With the gain of 0.69 at ss the residue of s = 8 lies 0.02 LSB from a threshold, closer than the 0.012 LSB by which the settings move a sampled difference, so the code at that tie depends on the time steps. No row judges those codes, and their sign is unchanged. The VWL droop is a difference of two interpolated samples of a 0.85 V node, far below the 1 % budget either way, and it moves with the time steps for the same reason.

## Column disturb on the drawn wordline array

The column configuration's disturb bench now runs benches/column_disturb.sp, the extracted column and wordline array with kit buffers and the sampled top plate as its load, in place of the whole-circuit deck. At commit da2840e, `signoff sim signoff/column.toml disturb --corner ss --samples 30 -j 2` took 6.3 CPU-minutes (370 s user and 7 s system, 192 s of wall time) and the same at ff took 6.0 (352 s user and 8 s system, 182 s), at a load of about 4. The two rows of 30 samples cost about 12 CPU-minutes, against 19 for the whole-circuit deck at the same sample count in the table above. The whole-circuit disturb row of signoff/sylmac.toml is unchanged.

## Planted faults

| Fault | Row today | Runs | Shorter aim |
|---|---|---|---|
| offset_on_wrong_plate | latency_sign (latency, ss at -40 C and 85 C), formerly function_typical (tt) | two latency runs, formerly one function run, each with its clean run | done |
| sign_from_wrong_side | logic_bench | Icarus only | already short |
| rail_well_on_vwlr | vwl_rest (rail, five corners) | five short DC-like runs | already short |
| comparator_pair_width | model_sign_margin (model bench, ss and fs), pending with its row | two model bench runs after `make netlists` | none while the row is pending; the CI run of commit 0055c50 gave 1.47 and 1.64 sigma on the patched copy against 2.17 and 2.66 without it |
| comparator_tail_starved | latency_resolved (latency, ss at -40 C and 85 C) | two latency runs after `make netlists` | already short |

The latency bench catches offset_on_wrong_plate only through the sign of its seven conversions (s = 0, +1, -1, +7, -8, +8, 0), because conversion_ns does not move. The project row latency_sign holds `latency.sign_errors` at 0 at ss, -40 C and 85 C, the corners at which the latency bench already runs for conversion_time, so the row adds no simulation to the spec check. See Planted fault on the latency bench below for the runs.

## Whole run

Scaled by the ratio of time points, the specification's benches of the last CI run become: dotproduct 90 to about 54 CPU-minutes, ripple 77 to 31, function 70 to 42, latency 10 to 6 and standby 10 to 6, with disturb (38), power (6) and the rest unchanged. The planted fault on function_typical falls from 15 to about 9. The per-bench figures of that run add up to more than its reported total of 260, so the estimates below add up the scaled per-bench figures and take about 15 CPU-minutes for the short benches.

| Content | CPU-minutes | 8 cores | 2 cores |
|---|---|---|---|
| today's rows, after these changes | about 210 | about 43 min | about 70 min |
| with column disturb (40), sign_mismatch (about 10 with these settings) and 20 % more for the extracted column's parasitics | about 290 | about 59 min | about 95 min |

The 8-core estimate keeps the last run's ratio of wall time to CPU time (53 minutes for 260 CPU-minutes). The 2-core estimate assumes that a run on a machine with two idle cores is about 1.75 times faster per process than under the full load of CI, which is the ratio between the CI figures and the figures above, and adds 10 minutes for the build, the tests and the flow. The parasitics figure is a guess, because the drawn column did not exist here.

## Measured

With every change above, the extracted column, its analog configuration and the sign_mismatch row in, `.ci/run` on a clean clone of commit 62bac37 (empty HOME, shared/ beside it, nothing else running) took 24 minutes on 8 cores and 153 CPU-minutes, user and system time of the whole run as /usr/bin/time reports it. A second run of the same circuit at commit fe50275 took 27 minutes and 177 CPU-minutes. The estimates above came out high, because they were scaled from runs made under the load of other jobs. On 2 cores the same work needs 77 to 89 minutes of CPU time per core, so about 80 to 95 minutes with the build, an estimate against the 120 that a landing may take.

With the model bench (tt and ss), its planted fault, the standby bench on the synthesized logic and the readback bench, `.ci/run` on a clean clone of commit a6aae76 took 31 minutes on 8 cores and 194 CPU-minutes (192 user and 2 system), with the last corner of `make model-report` running beside it for its first minutes. The sign-off of signoff/sylmac.toml took 28 minutes of it, the spec check 1339 s and the four planted faults 307 s. On 2 cores that is about 97 minutes of CPU time per core, an estimate against the 120 minutes that a landing may take, with less margin than before. A second run with the same benches, of commit 52772b8 with nothing else running, took 34 minutes and 206 CPU-minutes (204 user and 3 system), the sylmac spec check 1442 s and the faults 396 s, so about 103 minutes per core on 2 cores.

## Standby with the synthesized logic

The standby bench simulates sar_control as its synthesized kit cells: 234 cells and the 81 interface buffers, 3282 transistors beside the analog blocks and the extracted column. The d_cosim run that it replaced stays as the readback bench. Each figure below is the user and system time of one `signoff sim signoff/sylmac.toml BENCH --corner ff -j 1` command under /usr/bin/time, with the 1-minute load average at its start and end. Both benches simulate the extracted column and the other blocks from their schematics.

| Bench | Content | CPU-min | Time points | Load |
|---|---|---|---|---|
| standby | weights by .ic, reset, one conversion with all 16 inputs, 3 idle cycles, 2 us with the clock stopped | 3.9 | 1129 | 2.2 to 2.8 |
| standby, first cut (not kept) | as above without the conversion | 1.9 | | 1.9 to 2.0 |
| standby, with writes (not kept) | reset, 16 writes through the synthesized logic, 3 idle cycles, 2 us with the clock stopped | 10.1 | 2950 | 0.9 to 1.8 |
| readback | the former standby deck, sar_control through d_cosim, 16 writes, 2 us stop, 16 single-row conversions | 2.5 | 11976 | 0.9 to 2.3 |

A time point with the synthesized logic costs about 16 times as much as one of the d_cosim deck. In a profile of the first 200 ns of the run with writes (plain ngspice on the deck that signoff wrote, with `.option acct`), the analysis took 92 s for 432 points and 2414 iterations, of which 42 s went to loading the devices, 29 s to factoring and 12 s to solving, and the subcircuit expansion took another 12 s. The same profile with `.option klu` had not finished after 10 minutes and was stopped. Of the 2950 points of the run with writes, 2437 fall in the 1070 ns with the clock running, so the writes cost about 8 of its 10 minutes. The bench therefore sets the weights by .ic, and one conversion with every input active stands in for their wordline activity (see the note Standby current after use).

Together the two benches take about 6.4 CPU-minutes, where the old standby deck alone takes 2.5 under the same conditions (now as readback). The figures were taken at a load below 3 on the 8 cores, so a loaded CI run will take longer.

## Model bench

The model bench runs at tt and ss in CI (rows model_agreement and model_sign_margin). One run writes seven short decks: the cell's read current, the line capacitance, the held-line edge charge, the cell spread, the comparator offsets, the comparator noise and the 33-value line sweep. It now writes them all first and then runs them side by side, at most four ngspice runs at once with one thread each, longest first (below). Before that change they ran in sequence. At tt, on the extracted column, `signoff sim signoff/sylmac.toml model --corner tt` took 3.1 CPU-minutes (user time of the command at a load of about 2), of which the line sweep took about 1.5 and the comparator offsets about 1. The planted fault comparator_pair_width runs the same bench at tt and ss once more on its patched copy, so the model adds about 13 CPU-minutes to the whole run.

### Decks side by side

The decks share no results, so only the reading of their outputs waits for all of them. The number of decks run at once is MODEL_JOBS (default 4). Each deck still runs in the bench's own folder under signoff's start-up file, so every deck draws the same mismatch as before. Both runs below simulated the circuit of commit 2f92320 at tt on the extracted column, on the same machine with other jobs at a load of 3 to 5. The parallel run used MODEL_JOBS=2, because no more than two ngspice runs were allowed on this machine at a time. A run with four was not made.

| Model bench | Decks at once | CPU time (user, s) | Wall time (s) |
|---|---|---|---|
| in sequence (commit 2f92320) | 1 | 200.3 | 204 |
| side by side (commit 72ca332) | 2 | 213.0 | 109 |

Every figure that the bench prints (the 33 lines of model and column per s, bitline_error_lsb 0.1112, sign_margin_sigma 6.093, gain_error_pct 1.027, cell_sigma_pct 1.701, offset_sigma_mv 2.91 and ktc_uv_rms 178.5) is the same in both runs, and so are parameters.json and model.json byte for byte. The CPU time does not fall. The wall time halves with two decks at once, and with four it is bounded by the line sweep, the longest deck, so the bench no longer ends the CI run alone on one core for three minutes.

## Changes of the repairs round

Each figure is the user time of one `signoff sim signoff/sylmac.toml BENCH --corner CORNER` under /usr/bin/time on the same machine, between 03:41 and 04:22 UTC of one session, at a load of 2 to 5.

| Bench | Change | CPU time before (s) | CPU time after (s) | In CI |
|---|---|---|---|---|
| model, tt | decks side by side | 200.3 (2f92320) | 213.0 (two at once) | tt and ss, and twice more under comparator_pair_width |
| power, tt | metered copy of the top level, energy by block | 75.9 (2f92320) | 74.9 (e34fafd) | tt |
| latency, ss at -40 C and 85 C | no change of the deck; new row latency_sign | | 135.1 (e205241), 136.8 with offset_on_wrong_plate | ss, two runs |
| function, tt (the former aim of offset_on_wrong_plate) | | 292.6 (2f92320) | | tt and the other corners |
| dotproduct, each corner | write driver (commit 0f91fe2) | 253 to 306 (2f92320) | 256 to 297 (0f91fe2) | all five |
| cdac, tt | comparator load, typed VREF | 17.5 (2f92320) | 20.1 (96eb485) | no, block bench |
| leakage, ff at 1.95 V and 100 C | new | | 5.5 (e205241) | no, block bench |

The meters cost nothing that these runs can show, and power_split and latency_sign are judged on figures of runs that CI makes anyway. The planted fault offset_on_wrong_plate now reruns the latency bench at ss, -40 C and 85 C (two runs of about 136 s) in place of one function run at tt (293 s). With its clean run counted as before, that saves about 5 CPU-minutes per CI run on this machine, and somewhat more under the load of CI. The two latency runs can also go side by side. The model bench keeps its CPU time but stops holding the tail of the run.

With the patch of offset_on_wrong_plate applied to a copy of commit e205241, `signoff sim signoff/sylmac.toml latency --corner ss -j 1` gave sign_errors = 1 at -40 C and at 85 C and missed latency_sign, while conversion_time stayed met (149.87 and 149.88 ns). The same command on the clean tree of that commit gave sign_errors = 0 at both. The command was run with `-j 1` in place of `-j 2` to keep to two ngspice runs on the machine, which runs the two temperatures in turn and does not change a figure.

Starting from the 206 CPU-minutes of commit 52772b8, these changes give an estimate of about 200 to 201 CPU-minutes for the same rows. The limit of 200 is therefore not shown to be met, and there is no room for more benches, so more must be saved before benches are added. No further saving was found in this round that keeps every row's corners, samples, patterns and rules. The candidates that remain are the costs already named above: the expansion of the kit's transistor subcircuits (15 to 18 s per whole-circuit run, about 14 CPU-minutes over the 52 whole-circuit runs and samples of a CI run), and the two extra model runs of comparator_pair_width (about 7 CPU-minutes). Neither was changed. The figure for the whole run is an estimate until CI runs these commits.

## Comparator offset bench

The figures of this section were taken with the double-tail comparator of the attempts (Comparator, Attempts), which was not kept, and with the first version of the deck (search over 12 mV in six steps).

The comparator_offset deck holds 30 comparators with their input capacitors, bottom-plate switches and clock inverters, and runs 24 transients of 31 ns (two common modes, two history signs, six search steps) after one of 42 ns for the charge. Each figure below is the user time of `signoff sim signoff/sylmac.toml comparator_offset --corner CORNER --samples 2 -j 2` under /usr/bin/time, at commit eeaaaf3, with one other ngspice job sharing the machine. `signoff sim` refuses `--samples 1`, so each command runs two samples of 30 comparators.

| Corner | CPU-min, two samples | CPU-min per sample |
|---|---|---|
| tt | 14.6 | 7.3 |
| ss | 14.2 | 7.1 |
| fs | 14.2 | 7.1 |

The first deck held 32 comparators whose bottom plates were switched by dac_switch cells, searched in 7 steps, and took 11.7 CPU-minutes per sample at tt. Two kit nfets per bottom plate, 30 comparators and 6 steps brought it to the figures above.

The dotproduct bench at tt took 4.5 CPU-minutes and sign_mismatch took 8.9 (fs) and 9.2 (ss) CPU-minutes for 30 samples with `-j 1` with the new comparator, and the model bench at tt took 3.6 CPU-minutes, in each case with one other ngspice job running.

## The run with the drawn wordline array and the offset run

`.ci/run` on a clean clone of commit bbd96e9, with shared/ beside it, an empty HOME and nothing else running, took 25 minutes 24 s on 8 cores and 174 CPU-minutes (171.3 user and 2.3 system, from `time`). It holds everything above, the column configuration with its own disturb deck on the drawn wordline array, sign_mismatch with 30 samples at fs and ss, the model bench at tt, ss and fs with the comparator offset run inside it, and five planted faults. The column configuration took about 2 minutes, the spec check of signoff/sylmac.toml 1157 s and its faults 251 s. The run of commit 0055c50 before it, with the same benches, took 24 minutes 56 s and 173 CPU-minutes. The last run, of commit 6cfdf95 with the same benches and circuits, took 23 minutes 28 s and 162 CPU-minutes (159.9 user and 2.3 system).

Three changes kept it below the 206 CPU-minutes of commit 52772b8 with more in it. The column configuration's disturb runs the drawn column and wordline array alone (about 12 in place of 19 CPU-minutes), the offset fault reruns the latency bench in place of function at tt, and the offset run lets its search steps grow to 0.2 ns. At fs that deck took 145 s of CPU time on its own, run by hand in a folder with signoff's start-up lines. With steps held to 20 ps the model bench at tt took 570 s of CPU time against 213 s with the earlier ramp deck, so the deck then took about 6 minutes. Its offset sigmas came out 2 to 7 % higher with the longer steps (Comparator, Offset where the conversion decides). The model bench's decks run side by side, so it no longer ends the run alone.

On 2 cores the same work needs about 87 minutes of CPU time per core, so about 90 to 100 minutes with the build and the flow, an estimate against the 120 minutes that a landing may take.


## The double-tail comparator and the tolerance of the floating plates

The decks that judge decisions or steps on the floating top plates now run at reltol 1e-4 (note Floating top plates at the default tolerance): the comparator offset run inside the model bench, the lsb and cdac benches, sign_mismatch and latency. The offset run and the lsb bench took the same time at either tolerance (6.3 CPU-minutes for two samples of the offset run at tt, commits 27dfe8c and d929bde). One sign_mismatch run of the nominal die at fs took 17.95 s of user time at 1e-3 and 31.84 s at 1e-4, run side by side at a load of about 5 (commit fb1ed5a), so the 60 samples of the row cost about 14 CPU-minutes more. The dotproduct sweep at tt took 254 s at 1e-3 and 466 s at 1e-4 side by side (commit 25aa7f8), so it stays at 1e-3 with function, ripple, power, standby and readback.

In `signoff run signoff/sylmac.toml` at commit 9150b16, with other jobs of up to four ngspice runs beside it, the run folders' times summed per bench to about 45 minutes for sign_mismatch (60 runs), 32 for dotproduct, 28 for function, 27 for disturb, 20 for ripple, 15 for the model bench (three corners, of wall time, with up to four decks at once) and 7 for latency. The spec check took 1568 s and the six planted faults 572 s, and the command used 212 CPU-minutes (209.7 user and 2.3 system). The faults now rerun the model bench twice (comparator_pair_width is caught and counted) and latency four times at reltol 1e-4.

`.ci/run` on a clean clone of commit b3e1bde, with shared/ beside it and an empty HOME, took 39 minutes 53 s on 8 cores and 240 CPU-minutes (237.7 user and 2.7 system, from `time`). The last corner of `make model-report` ran beside it for its first minute, and nothing else after that. The column configuration took about 2 minutes, the spec check of signoff/sylmac.toml 1568 s and its faults 622 s, and every figure of that check equals the run of commit 9150b16. This misses the budget of 200 CPU-minutes by 20 %, and on 2 cores it would need about 120 minutes of CPU time per core, the limit for a landing. The costs that can come down without dropping a row are the two faults that rerun latency at reltol 1e-4 (about 14 CPU-minutes, which a short comparator row could carry), the 60 sign_mismatch samples at 1e-4 (about 14 CPU-minutes over 1e-3), and the whole-circuit runs that the new comparator made about 30 % slower, whose cause was not profiled.
