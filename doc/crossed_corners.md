# Crossed corners

The specification's rows hold from 1.71 V to 1.89 V and from -40 C to 85 C. The three locked corners pair slow silicon with low supply and cold, and fast silicon with high supply and heat. Each block's short bench also runs at the crossings of those ranges, so that a block that fails only at a mixed corner is seen. extra/crossed.toml holds these corners, the same cells as signoff/verso_steer.toml, the short benches and the rows that bear on them. It includes nothing locked, and CI, which runs only the configurations in signoff/, does not run it. `make crossed` runs it with `signoff run -j 3` and copies the table to build/crossed_table.md.

The two supplies may also differ within that range, and the pfet switch gates swing to vddd while their n-well sits at vdda. Four more corners set vdda and vddd apart at the locked process and temperature extremes, and driver, deadzone and step run there (the design review, round three, case 3). At these corners vdd is vddd and the corner parameter vdda_v sets vdda. The decks of those benches and the harness of the whole-circuit decks take vdda from vdda_v, which defaults to vdd, so every other run is unchanged.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.71 | 85 | high |
| ss_cold_1v89 | ss | 1.89 | -40 | high |
| ff_hot_1v71 | ff | 1.71 | 85 | low |
| ff_cold | ff | 1.89 | -40 | low |
| ss_cold_rc_low | ss | 1.71 | -40 | low |
| ff_hot_rc_high | ff | 1.89 | 85 | high |

| Corner | Process | vdda (V) | vddd (V) | Temperature (C) | res, cap |
|---|---|---|---|---|---|
| ff_hot_a1v89_d1v71 | ff | 1.89 | 1.71 | 85 | low |
| ff_hot_a1v71_d1v89 | ff | 1.71 | 1.89 | 85 | low |
| ss_cold_a1v89_d1v71 | ss | 1.89 | 1.71 | -40 | high |
| ss_cold_a1v71_d1v89 | ss | 1.71 | 1.89 | -40 | high |

The benches are driver, bias, comp_preamp, comp_resolve, noise, deadzone, unit_mismatch, clock_gate and core_settle, each run once at every crossing with no mismatch, and driver, deadzone and step at the corners with split supplies. The rows of the other benches name the six crossings, since their decks have one supply. The configuration carries the layout keys of every drawn block (array_core, the comparator, bias_gen, driver_bank and clock_buffer), as signoff/verso_steer.toml does, so each bench simulates the extraction of the drawn blocks it holds. The results below were made when fewer blocks had keys, as each section says, and `make crossed` has not been rerun since the keys were added.

## Results

The figures of core_settle and unit_mismatch come from the extracted array_core and the rest from the schematic, in one run of `make crossed` before the changes of the design review's round three: 54 runs, 1,162 s of wall time on 3 jobs. That run still used core_settle's first step limit of 5 ps, which moves settle_ns by less than 0.01 ns against the 50 ps limit of doc/run_time.md, and deadzone still read its decision after the eighth evaluating edge, where it now reads after the second with the same flip points in the samples compared (doc/run_time.md). Every judged row was met at every crossing, and the run ended in SIGNOFF PASS.

bias_gen's preamp tail branch changed after that run (the design review, round three, case 1), and the comparator's benches were run again on the schematic with `signoff sim extra/crossed.toml comp_preamp comp_resolve noise deadzone -j 2`: 24 runs, 41 CPU seconds in all (user and system of the command). The rows of comp_preamp, comp_resolve, noise and deadzone in the table below come from that run. It also judged the two new rows preamp_tail_current and preamp_tail_margin, and every judged row of those benches was met. driver, bias, unit_mismatch, clock_gate and core_settle were not rerun, and their rows still come from the `make crossed` run.

| Bench | Figure | Row | ss_hot | ss_cold_1v89 | ff_hot_1v71 | ff_cold | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| driver | crossing_v (V) | driver_crossing, at most 0.9, met | 0.347 | 0.409 | 0.350 | 0.344 | 0.374 | 0.371 |
| driver | driver_delay_ns | reported | 0.728 | 0.617 | 0.531 | 0.433 | 0.752 | 0.463 |
| driver | drain_min_v (V) | reported | 1.428 | 1.615 | 1.478 | 1.667 | 1.350 | 1.677 |
| bias | overshoot_pct (%) | bias_stability (specification), at most 10, met | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_preamp | gain | preamp_gain, at least 8, met | 10.72 | 13.52 | 8.55 | 10.73 | 10.21 | 11.27 |
| comp_preamp | tail_ua (uA) | preamp_tail_current, 29.69 to 32.81, met | 30.61 | 31.14 | 31.37 | 31.75 | 30.63 | 31.80 |
| comp_preamp | tail_margin_mv (mV) | preamp_tail_margin, at least 50, met | 155 | 197 | 91 | 135 | 112 | 187 |
| comp_preamp | cal_settle_ns | reported | 187 | 180 | 122 | 119 | 115 | 194 |
| comp_resolve | resolve_ns | comparator_resolve, at most 30, met | 2.50 | 1.54 | 1.91 | 1.27 | 2.10 | 1.50 |
| comp_resolve | decisions_ok | comparator_decisions, at least 1, met | 1 | 1 | 1 | 1 | 1 | 1 |
| noise | input_uv (uV) | comparator_noise (specification), reported | 85.3 | 64.2 | 99.7 | 73.6 | 74.7 | 84.0 |
| deadzone | halfwidth_mv (mV) | reported | -0.016 | 0.016 | -0.016 | -0.016 | -0.016 | -0.016 |
| unit_mismatch | mean_ua (uA) | reported | 31.35 | 31.35 | 31.40 | 31.39 | 31.36 | 31.37 |
| unit_mismatch | lsb1_units | reported | 0.248 | 0.254 | 0.248 | 0.255 | 0.257 | 0.245 |
| clock_gate | ck_min_pulse_ns | clock_gate_pulse, at least 4, met | 4.961 | 4.954 | 4.971 | 4.954 | 4.923 | 4.980 |
| clock_gate | ck_faults | reported | 0 | 0 | 0 | 0 | 0 | 0 |
| clock_gate | ck_delay_ns | reported | 0.451 | 0.391 | 0.358 | 0.306 | 0.478 | 0.317 |
| core_settle | settle_ns | core_settle, at most 1.5, met | 0.871 | 0.839 | 0.832 | 0.813 | 0.866 | 0.819 |
| core_settle | step_mv (mV) | reported | -199.6 | -199.7 | -199.8 | -200.0 | -199.8 | -199.6 |

The overshoot is 0.0011% or less at every crossing (0 in the table), because vbn approaches its final value from one side.

The dead-zone row and the unit-sigma row are statistics over fixed-seed mismatch samples at the typical corner, so they are not judged here. Without mismatch the dead zone comes out as one trim step (0.016 mV) either side, which shows only that the comparator decides at every crossing. The specification's settling row and the drain headroom row are judged on the whole DAC in the step bench, which runs here only at the corners with split supplies.

## Split supplies

From `signoff sim extra/crossed.toml step driver deadzone --corner ff_hot_a1v89_d1v71,ff_hot_a1v71_d1v89,ss_cold_a1v89_d1v71,ss_cold_a1v71_d1v89 -j 2`, run when array_core was the only drawn block: 12 runs, 4 min 35 s of wall time and 8 min 56 s of CPU time (user and system of the command). step holds the extracted array_core and the other blocks as schematics, and driver and deadzone hold schematics. Each step run took 109 s to 131 s of ngspice analysis time (its rusage). The locked corners' columns are from `signoff sim signoff/verso_steer.toml driver --corner tt,ss_cold,ff_hot` on the same design and, for settle_ns, from the CI run of that design, with driver_bank's schematic.

| Bench | Figure | Row | ff_hot | ff_hot_a1v89_d1v71 | ff_hot_a1v71_d1v89 | ss_cold | ss_cold_a1v89_d1v71 | ss_cold_a1v71_d1v89 |
|---|---|---|---|---|---|---|---|---|
| step | settle_ns | settle (specification), at most 5, met | 1.295 | 1.390 | 1.292 | 1.657 | 1.647 | 1.507 |
| step | drain_min_v (V) | drain_headroom, at least 0.55, met | | 1.678 | 1.478 | | 1.640 | 1.405 |
| step | excursion_mv (mV) | reported | | 0.030 | 0.043 | | 0.033 | 0.051 |
| driver | crossing_v (V) | driver_crossing, at most 0.9, met | 0.371 | 0.357 | 0.365 | 0.374 | 0.373 | 0.412 |
| driver | driver_delay_ns | reported | 0.463 | 0.532 | 0.463 | 0.752 | 0.753 | 0.616 |
| driver | drain_min_v (V) | reported | 1.677 | 1.680 | 1.477 | 1.351 | 1.614 | 1.355 |
| driver | cal_leak_na (nA) | cal_switch_leakage, reported | 0.926 | 11.67 | 0.034 | 0.000 | 0.000 | 0.000 |
| deadzone | halfwidth_mv (mV) | reported | | 0.016 | -0.016 | | -0.016 | -0.016 |

No row moves past its limit with the supplies apart, so the design is unchanged and the datasheet states the supplies as independent within 1.71 V to 1.89 V. settle_ns follows the delay of the drivers on vddd, and the drain levels follow vdda. The comparator decides within one search step at every split, with comp_clk swinging to vddd into a StrongARM on vdda.

The leakage of an off cal switch grows twelvefold when vddd sits 0.18 V under vdda at ff_hot, because the gate then sits that much below the switch's source on the idle cal line and the n-well. The driver bench reads 11.7 nA there against 0.93 nA with both supplies at 1.89 V, 0.04% of a unit for each of a cell's two cal switches. The design review (round three, case 3) worked 21.6 nA for the same split from an operating point of one switch, against 2.7 nA with equal supplies. At ss_cold the leakage falls below the record's resolution (about 1e-5 nA). The leakage is nearly the same for every cell, so it scales the output by about 0.07% and leaves the sort alone. In a pair test the unselected cells leak into both cal lines alike. The rank bench was not run at these corners.

## Observations

- preamp_gain is lowest at ff_hot_1v71, 8.55 against its row of 8, where low poly resistance shortens the loads. Before bias_gen's tail branch was mended (round three, case 1) the tail carried 28.9 uA there and the gain read 8.03. The tail now carries 30.6 uA to 31.8 uA at every crossing. The dead-zone budget assumes a gain of 8, so this is still the crossing to watch when the preamp, its loads or its tail change.
- The least margin of the tail branch is 91 mV at ff_hot_1v71, on the nfet copy of the unit (xmir_a and xmir_b), whose drain sits where the reference source's does.
- Input noise is largest at ff_hot_1v71 (99.7 uV), where the gain is lowest, still a third of the architecture's 0.3 mV budget.
- The cal lines settle in 115 ns to 194 ns, as at the locked corners beyond the 110 ns line of the architecture's budget, and well inside the 1.28 us before a decision.
- clock_gate at ss_cold_rc_low and ff_hot_rc_high repeats the locked ss_cold and ff_hot figures exactly, because the bench holds no poly resistor or MIM capacitor.
