# Crossed corners

The specification's rows hold from 1.71 V to 1.89 V and from -40 C to 85 C. The three locked corners pair slow silicon with low supply and cold, and fast silicon with high supply and heat. Each block's short bench also runs at the crossings of those ranges, so that a block that fails only at a mixed corner is seen. extra/crossed.toml holds these corners, the same cells as signoff/verso_steer.toml, the short benches and the rows that bear on them. It includes nothing locked, and CI, which runs only the configurations in signoff/, does not run it. `make crossed` runs it with `signoff run -j 3` and copies the table to build/crossed_table.md.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.71 | 85 | high |
| ss_cold_1v89 | ss | 1.89 | -40 | high |
| ff_hot_1v71 | ff | 1.71 | 85 | low |
| ff_cold | ff | 1.89 | -40 | low |
| ss_cold_rc_low | ss | 1.71 | -40 | low |
| ff_hot_rc_high | ff | 1.89 | 85 | high |

The benches are driver, bias, comp_preamp, comp_resolve, noise, deadzone, unit_mismatch, clock_gate and core_settle, each run once at every corner with no mismatch. The configuration carries the layout keys of array_core and of the comparator, so core_settle and unit_mismatch simulate the core's extraction and comp_preamp, comp_resolve, noise and deadzone the comparator's, as signoff/verso_steer.toml does. The table below predates the comparator's layout key, and `make crossed` has not been rerun since.

## Results

The figures of core_settle and unit_mismatch come from the extracted array_core and the rest from the schematic, in one run of `make crossed` on this version: 54 runs, 1,162 s of wall time on 3 jobs. That run still used core_settle's first step limit of 5 ps, which moves settle_ns by less than 0.01 ns against the 50 ps limit of doc/run_time.md, and deadzone still read its decision after the eighth evaluating edge, where it now reads after the second with the same flip points in the samples compared (doc/run_time.md). Every judged row was met at every crossing, and the run ended in SIGNOFF PASS.

| Bench | Figure | Row | ss_hot | ss_cold_1v89 | ff_hot_1v71 | ff_cold | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| driver | crossing_v (V) | driver_crossing, at most 0.9, met | 0.347 | 0.409 | 0.350 | 0.344 | 0.374 | 0.371 |
| driver | driver_delay_ns | reported | 0.728 | 0.617 | 0.531 | 0.433 | 0.752 | 0.463 |
| driver | drain_min_v (V) | reported | 1.428 | 1.615 | 1.478 | 1.667 | 1.350 | 1.677 |
| bias | overshoot_pct (%) | bias_stability (specification), at most 10, met | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_preamp | gain | preamp_gain, at least 8, met | 9.93 | 13.11 | 8.03 | 10.43 | 9.28 | 10.93 |
| comp_preamp | cal_settle_ns | reported | 182 | 179 | 120 | 118 | 113 | 191 |
| comp_resolve | resolve_ns | comparator_resolve, at most 30, met | 2.44 | 1.53 | 1.92 | 1.27 | 2.10 | 1.49 |
| comp_resolve | decisions_ok | comparator_decisions, at least 1, met | 1 | 1 | 1 | 1 | 1 | 1 |
| noise | input_uv (uV) | comparator_noise (specification), reported | 87.0 | 64.6 | 101.5 | 74.1 | 76.4 | 84.7 |
| deadzone | halfwidth_mv (mV) | reported | -0.016 | 0.016 | -0.016 | 0.016 | 0.016 | -0.016 |
| unit_mismatch | mean_ua (uA) | reported | 31.35 | 31.35 | 31.40 | 31.39 | 31.36 | 31.37 |
| unit_mismatch | lsb1_units | reported | 0.248 | 0.254 | 0.248 | 0.255 | 0.257 | 0.245 |
| clock_gate | ck_min_pulse_ns | clock_gate_pulse, at least 4, met | 4.961 | 4.954 | 4.971 | 4.954 | 4.923 | 4.980 |
| clock_gate | ck_faults | clock_gate_faults, at most 0, met | 0 | 0 | 0 | 0 | 0 | 0 |
| clock_gate | ck_delay_ns | reported | 0.451 | 0.391 | 0.358 | 0.306 | 0.478 | 0.317 |
| core_settle | settle_ns | core_settle, at most 1.5, met | 0.871 | 0.839 | 0.832 | 0.813 | 0.866 | 0.819 |
| core_settle | step_mv (mV) | reported | -199.6 | -199.7 | -199.8 | -200.0 | -199.8 | -199.6 |

The overshoot is 0.0011% or less at every crossing (0 in the table), because vbn approaches its final value from one side.

The dead-zone row and the unit-sigma row are statistics over fixed-seed mismatch samples at the typical corner, so they are not judged here. Without mismatch the dead zone comes out as one trim step (0.016 mV) either side, which shows only that the comparator decides at every crossing. The specification's settling row is judged on the whole DAC in the step bench, and the drain headroom row there too, so neither was run at the crossings.

## Observations

- preamp_gain is 8.03 at ff_hot_1v71, 0.4% above its row. Low poly resistance already shortens the loads at the locked ff_hot (8.46 in a `signoff sim` run of comp_preamp there). At 1.71 V the tail mirror has 0.73 V of drain-source voltage against 0.88 V and delivers 28.9 uA against 30.7 uA, and the gain falls in proportion. The dead-zone budget assumes a gain of 8, so this is the crossing to watch when the preamp, its loads or its tail change.
- Input noise is largest at ff_hot_1v71 (101.5 uV), where the gain is lowest, still a third of the architecture's 0.3 mV budget.
- The cal lines settle in 113 ns to 191 ns, as at the locked corners beyond the 110 ns line of the architecture's budget, and well inside the 1.28 us before a decision.
- clock_gate at ss_cold_rc_low and ff_hot_rc_high repeats the locked ss_cold and ff_hot figures exactly, because the bench holds no poly resistor or MIM capacitor.
