# Recorded runs

Seven project rows add whole-circuit runs of their own, two rank runs, two step runs and two runs of the model bench on mismatch samples, and are kept out of CI for run time. The planted model fault runs there too. `make records` runs them through extra/records.toml at tt with every drawn block extracted, and this note keeps each result, misses included. The decks and post scripts are those of CI. Every result below was made when array_core was the only block with a layout key, so those runs held the extracted core and every other block as a schematic; `make records` has not run since the other blocks got theirs.

| Row | Limit | Result | Verdict |
|---|---|---|---|
| rank_whole, two cells 0.5% apart ranked in both orders on the whole circuit | ranked_ok = 1 | 1, decisions (1, 0) | met, not yet in `make records` |
| rank_whole_sink_difference, difference that the trim sink makes, whole circuit (%) | 0.45 to 0.55 | 0.49146 | met, not yet in `make records` |
| step_edge_delay_sweep, output midpoint after the launching edge (ns) | 0 to 1.5 at logic delays of 0.05 ns and 4 ns | 0.6144 and 0.6144, with driver_bank's schematic | met |
| rank_tie_without_sink, two equal cells come out as a tie | tied = 1 | tied = 1 | met |
| residual_gap_mismatch, largest residual bin of the model against the transistors' (dB) | at most 3 on fixed-seed samples 1 and 2 | 0.422 and 0.457 | met |
| model_levels_mismatch, settled levels of the 64 codes, model against transistors (LSB) | at most 0.1 on the same samples | 0.0065 and 0.0066 | met |
| model_settling_mismatch, levels 5 ns after each launching edge, model against transistors (LSB) | at most 0.5 on the same samples | 0.0084 and 0.0077 | met |

The first two rows come from the runs in The whole-circuit pair test below. The others come from one run of `make records`. The step runs read settle_ns 1.429 ns and 1.432 ns, as the CI run of the same design at the bench's own delay of 0.3 ns (1.430 ns). The rank run read sink_diff_pct 1.0e-5 and out_drop_units 1.9996.

## The whole-circuit pair test

rank once ran on the whole circuit in CI, with the rows rank and rank_sink_difference at every corner. CI's rank now runs on the comparator path (doc/run_time.md), and the whole-circuit deck, benches/rank_whole.sp, runs in `make records` as rank_whole, with the same post script, the same two limits at tt, and rank_tie_without_sink at sink_frac 0. `make records` has not run it yet. Its last results on the whole circuit:

| Run | Corner | sink_diff_pct | cal_drop_mv | out_drop_units | Decisions |
|---|---|---|---|---|---|
| the third and fourth `.ci/run` of doc/run_time.md, the README's figures | tt | 0.491 | | 2.004 | ranked |
| the same | ss_cold | 0.468 | | 2.004 | ranked |
| the same | ff_hot | 0.495 | | 2.000 | ranked |
| `signoff sim signoff/verso_steer.toml rank --corner tt`, xtrtol 7 (doc/run_time.md, 34,077 iterations) | tt | 0.49146 | 313.02 | 2.0044 | (1, 0) |
| `signoff sim extra/records.toml rank_whole --corner tt`, benches/rank_whole.sp | tt | 0.49146 | 313.02 | 2.0044 | (1, 0) |
| the same, sink_frac 0 (rank_tie_without_sink) | tt | 1.01e-5 | 313.02 | 1.9996 | (1, 1), tied |

The last two ran the deck that `make records` runs. With the sink the figures repeat the earlier whole-circuit ones to every digit printed. Without it the lines differ by 1.01e-5% against 9.5e-6% in the last `make records` run, a few hundredths of a microvolt (see The tie is decided by microvolts below), with the same decisions.

## The model on mismatch samples

On a die with mismatch the static errors of the identity map dominate the residual, and its largest bin is the second harmonic (bin 14) in both model and transistors:

| Sample | unit sigma (%) | Transistor SFDR (dBc) | Model SFDR (dBc) | Transistor residual (dBc) | Model residual (dBc) |
|---|---|---|---|---|---|
| 1 | 1.94 | 51.84 | 54.09 | 54.75 | 55.17 |
| 2 | 1.79 | 53.77 | 52.52 | 52.19 | 51.73 |

The model is fed the sample's own 63 cell currents from the operating points of the same deck, and its settled levels lie within 0.007 LSB of the transistors', so both compare the same array. An earlier version of the model bench read level differences of 0.070 and 0.091 LSB on these samples, and residual gaps of 0.447 and 0.478 dB. On the nominal circuit at tt, where only the dynamic mechanisms are left, the residual row is not met (doc/model.md).

## The model fault

tests/faults/model_tau_long.patch makes the model take the settling time constant ten times too long. The patch was then written against scripts/model_bench.py, and now changes the fit in verso/model.py, so that CI catches it through model_step as well (doc/model.md); `make records` has not been run on that form. In the same `make records` run, with the patch applied to a copy, model_settling_mismatch failed on both samples, so the fault was caught (SIGNOFF PASS records, faults 1 of 1):

| Sample | Model tau (ns) | half_period_error_lsb | level_error_lsb | residual_gap_db |
|---|---|---|---|---|
| 1 | 1.332 | 2.13 | 0.074 | 0.54 |
| 2 | 1.336 | 2.09 | 0.074 | 0.36 |

The levels at the end of each period and the residual stay within their rows under the fault, as the recomputation in doc/model.md foresaw, so only the half-period row catches it.

## The tie is decided by microvolts

The row was missed once, on an earlier version, and met in two other runs:

| Run | rank deck | chgtol | sink_diff_pct | Decisions | tied |
|---|---|---|---|---|---|
| `make records`, earlier version | select at 265 ns | 1e-12 | 9.6e-6 | (0, 1) | 0, missed |
| `signoff sim extra/records.toml rank --corner tt --at sink_frac=0`, same deck, chgtol edited in a copy | select at 265 ns | default, 1e-14 | 9.6e-6 | (1, 1) | 1 |
| `make records`, the run of the first table | select at 65 ns | 1e-12 | 9.5e-6 | (1, 1) | 1 |

All three ran at tt. With the sink removed, cells 5 and 9 differ by 0.00001% on the cal lines, about 0.03 uV of the 313 mV drop, and with no mismatch the comparator's dead zone came out as one trim step (0.016 mV) at every crossed corner (doc/crossed_corners.md). A decision then rests on microvolts on the two lines at the evaluating edge, where the extracted core loads cala and calb unequally (79.1 fF and 71.1 fF of wiring, and 1.43 fF against 0.15 fF of coupling to vbc). The miss gave 0 with cell 5 on calA and 1 with cell 9 on calA, so the lines saw a difference that moved with the swap, which an offset of the comparator cannot do, and the static levels do not show it. The solver's charge tolerance and the time of the select both moved that difference across zero, so the row shows that the logic's tie rule holds when the comparator sees two equal lines, but no run here shows a margin. A real die has a dead zone of 0.84 mV sigma (row dead_zone) and 82 uV rms of noise, against which such a difference is nothing; the tie rule is also tested in the logic's own benches.

The rank row itself, with the sink's 0.5%, was met at every corner in the last CI run, on the whole circuit.
