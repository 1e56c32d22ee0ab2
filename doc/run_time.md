# Run time of the whole-circuit benches

The sine and step benches hold the whole DAC: about 3,100 BSIM4 devices (2,340 of them in the 65 latch drivers), the extracted array_core with 5,600 wiring capacitors, and the logic and the code source in d_cosim behind their bridges. rank held it too until it moved to the comparator path (last section), and every rank figure before that section is of the whole-circuit deck, now benches/rank_whole.sp. These benches take nearly all of the CPU time of a `signoff run`. Where that time goes was measured with ngspice's `rusage all`, which the decks print at the end of every run, and the solver settings were chosen from those measurements. A setting was kept only where every figure of the bench moved by less than its tests' resolution: 0.1 dB for SFDR and the residual, 0.05 ns for a settling time and 0.01% for rank's cal-line difference.

Run times below are elapsed seconds of single-threaded ngspice runs on this machine with 4 to 10 other runs beside them, so they scatter by some 30%. Iterations and timepoints do not depend on the load, and the comparisons rest on them.

## Where the time goes

Every accepted timepoint takes 3.1 to 3.4 Newton iterations, and loading the devices takes 65% to 70% of the analysis time, factoring 10% to 13%. The cost of a run is therefore close to the number of timepoints times the device count. The timepoints cluster at the clock edges:

- In the sine at tt (extracted core, the first settings) a 10 ns clock period holds about 275 timepoints. About 96 fall in the ns after each clock edge, where the drivers, the bridges and the outputs move. The rest sit at the 100 ps step limit.
- In rank the array is quiet during the pair test, since the clock gate holds ck low, and yet a period held 73 timepoints, 40 of them in the 0.25 ns after each edge of clk.
- A test deck of clock_buffer alone with clk_en low took 1,376 timepoints for 400 ns. With the logic and the code source in d_cosim behind their bridges it took 3,563, and with the code source alone 2,515. The co-simulated logic and the clock edges, not the analog core, set the step in rank.

First settings: reltol 1e-4, KLU, device bypass on, chgtol at its default of 1e-14, and a step limit of 50 ps (step), 100 ps (sine) and 1 ns (rank).

| Bench at tt | Timepoints | Rejected | Iterations | Elapsed (s) |
|---|---|---|---|---|
| sine, schematic core | 25,380 | 4,601 | 84,888 | 1,996 |
| rank, schematic core | 29,603 | 5,084 | 94,999 | 2,141 |
| step, schematic core | 6,024 | 893 | 19,313 | 492 |
| sine, extracted core | 25,422 | 4,692 | 85,248 | 2,186 |
| rank, extracted core | 29,510 | 5,054 | 94,946 | 2,330 |
| step, extracted core | 6,051 | 906 | 19,472 | 679 |

## Settings tried

chgtol is the charge below which ngspice's truncation-error control stops scaling its tolerance with the charge of a capacitance. At the default, a node of a few fF (every driver node, and the cascode drains at about 15 fC) gets a current tolerance of reltol x 1e-14 C over the step, 0.1 uA at a 10 ps step, and the logic-sized nodes at each clock edge force steps of a few ps. At 1e-12 that tolerance is 100 times looser for every capacitance holding less than 1 pC, which is all but the pads and the bias decoupling.

Device bypass skips the evaluation of a device whose terminal voltages moved by less than the tolerance. It saves about 13% of the time per iteration (rank at tt over 600 ns: 985 s against 1,129 s for the same 30,600 iterations), but it leaves the device currents stale. In rank, with code 0 and the array otherwise idle, the total output current wandered by 0.8 uA (0.04%) between 10 ns windows with bypass on (1,998.77 uA to 1,999.26 uA between 200 ns and 260 ns) and stayed within 0.13 uA with it off (1,999.44 uA to 1,999.57 uA), against 1,999.59 uA from an operating point. That wander was the cause of the rank_out_drop miss (doc/design_notes.md).

step at tt, extracted core, 151 ns:

| Setting | Iterations | settle_up_ns | settle_down_ns | settle_ns | excursion_mv | edge_ns | drain_min_v |
|---|---|---|---|---|---|---|---|
| first settings | 19,472 | 1.452 | 1.467 | 1.467 | 0.048 | 0.6135 | 1.554 |
| chgtol 1e-12 | 11,794 | 1.436 | 1.484 | 1.484 | 0.064 | 0.6150 | 1.562 |
| bypass off, chgtol 1e-12 | 11,780 | 1.461 | 1.471 | 1.471 | 0.040 | 0.6151 | 1.562 |
| bypass off, chgtol 1e-12, 100 ps limit | 7,618 | 1.425 | 1.450 | 1.450 | 0.041 | 0.6142 | 1.558 |
| bypass off, chgtol 1e-12, 200 ps limit | 5,700 | 1.398 | 1.436 | 1.436 | 0.041 | 0.6150 | 1.558 |

step on the schematic core, 151 ns, first settings otherwise:

| Setting | Iterations | settle_up_ns | settle_down_ns | settle_ns |
|---|---|---|---|---|
| first settings | 19,187 | 1.342 | 1.376 | 1.376 |
| method=gear | 21,037 | 1.326 | 1.346 | 1.346 |
| 100 ps limit | 15,715 | 1.331 | 1.368 | 1.368 |
| 200 ps limit | 14,090 | 1.359 | 1.350 | 1.359 |

rank at tt, extracted core, 2,920 ns unless named:

| Setting | Iterations | sink_diff_pct | cal_drop_mv | out_drop_units | first, second |
|---|---|---|---|---|---|
| first settings | 94,946 | 0.4927 | 313.04 | 1.9833 | 1, 0 |
| chgtol 1e-12 | 36,895 | 0.4912 | 313.01 | 1.9974 | 1, 0 |
| bypass off, chgtol 1e-12 | 36,931 | 0.4914 | 313.02 | 2.0034 | 1, 0 |
| bypass off, chgtol 1e-12, code 0 from the tester, select at 65 ns in place of 265 ns, 2,720 ns (chosen) | 39,506 | 0.4914 | 313.02 | 2.0044 | 1, 0 |

Also tried and not kept:

- A clock without corners (a tanh of a sine through the same 50 ohm, so no breakpoints): rank over 600 ns took 10,625 timepoints against 9,420, since the step control then has to find each edge itself.
- trtol raised from 7 to 15: no change with the logic in the deck (3,563 timepoints in the test deck either way).
- method=gear: 21% more timepoints in step.

sine at tt, extracted core with the bias decoupling at 2.1 pF, 752 ns, 100 ps step limit unless named:

| Setting | Iterations | sfdr_dbc | residual_dbc | residual_rms_lsb |
|---|---|---|---|---|
| bypass off, chgtol default (chosen) | 86,048 | 55.20 | 67.67 | 0.0415 |
| bypass on, chgtol default (first settings) | 86,237 | 55.07 | 67.01 | 0.0443 |
| bypass off, chgtol 3e-14 | 71,500 | 55.23 | 67.52 | 0.0421 |
| bypass off, chgtol 5e-14 | 64,301 | 55.21 | 67.49 | 0.0421 |
| bypass off, chgtol 1e-13 | 55,826 | 55.33 | 67.66 | 0.0420 |
| bypass off, chgtol 1e-12 | 40,507 | 55.92 | 68.40 | 0.0423 |
| bypass off, chgtol 1e-12, 200 ps limit | 30,878 | 55.37 | 67.41 | 0.0418 |

The sine is the most sensitive bench. sfdr_dbc sits on the quantization floor, where the analog third harmonic adds to the quantization spur of bin 21 with its own phase, and residual_dbc is a bin 67 dB below the carrier. Every setting that saved time moved one of the two by more than 0.1 dB, even the smallest change (chgtol 3e-14, residual_dbc by 0.14 dB), and the changes do not grow steadily with chgtol, so the default itself is probably not settled to 0.1 dB either. No reference at a tighter reltol was run. Device bypass moved residual_dbc by 0.66 dB and is off.

core_settle at tt, extracted core alone, 92 ns:

| Setting | Timepoints | Elapsed (s) | settle_up_ns | settle_down_ns | step_mv |
|---|---|---|---|---|---|
| Sparse solver, 5 ps step limit (first settings) | not finished, stopped | | | | |
| KLU, 5 ps step limit | 18,432 | 262 | 0.811 | 0.837 | -199.75 |
| KLU, 20 ps step limit | 4,639 | 76 | 0.807 | 0.836 | -199.73 |
| KLU, 50 ps step limit (chosen) | 1,880 | 32 | 0.802 | 0.832 | -199.71 |

deadzone at tt, four fixed-seed samples:

| Setting | Elapsed, four samples (s) | halfwidth_mv of samples 1 to 4 |
|---|---|---|
| chgtol default (kept) | 74 | -0.266, 1.141, 0.984, 1.172 |
| chgtol 1e-12 | 49 | -0.547, 1.266, 0.516, 0.734 |

The trim search's flip points moved by up to 0.47 mV, against a search resolution of 0.03 mV, so deadzone keeps its solver settings.

Each trim step of deadzone restarts the transient from the operating point, where the cal lines already sit at their settled levels, so the decision need not wait for the eighth evaluating edge that the logic keeps. Reading q after an earlier edge, samples 1 to 10 at tt (samples 1 to 4 for the fourth edge):

| Decision read after | Elapsed a sample (s) | halfwidth_mv of samples 1 to 10 |
|---|---|---|
| eighth edge, 1.31 us (first settings, CI run) | 20.7 on average over 50 | -0.266, 1.141, 0.984, 1.172, -0.922, 0.578, 0.453, -0.047, 1.516, -0.047 |
| fourth edge, 0.67 us | 11.4 | the same for samples 1 to 4 |
| second edge, 0.35 us (chosen) | 6.3 | the same for all ten |

Every flip point of the ten samples stayed on the same 0.031 mV bracket.

## XSPICE's transient tolerance

XSPICE sets trtol to 1 in every deck that holds A devices, against ngspice's default of 7, and `set xtrtol=7` gives the default back. Runs at tt on this version with `signoff sim`, four to seven other runs beside them:

| Bench | Setting | Iterations | Elapsed (s) | Figures |
|---|---|---|---|---|
| rank | trtol 1 (XSPICE) | 39,506 | 1,168 | sink_diff_pct 0.49145, cal_drop_mv 313.02, out_drop_units 2.0044, decisions (1, 0) |
| rank | xtrtol 7 (chosen) | 34,077 | 995 | sink_diff_pct 0.49146, cal_drop_mv 313.02, out_drop_units 2.0044, decisions (1, 0) |
| step | trtol 1 (XSPICE, kept) | 7,594 | 220 | settle_up_ns 1.408, settle_down_ns 1.430, edge_ns 0.6143, drain_min_v 1.5584 |
| step | xtrtol 7 | 6,426 | 195 | settle_up_ns 1.461, settle_down_ns 1.453, edge_ns 0.6364, drain_min_v 1.5668 |
| sine | 100 ps step limit (kept) | 40,507 | 1,147 | sfdr_dbc 55.923, residual_dbc 68.397 |
| sine | 200 ps step limit | 30,878 | 890 | sfdr_dbc 55.373, residual_dbc 67.405 |

rank keeps xtrtol 7. In step it moved settle_up_ns by 0.053 ns, more than the 0.05 ns resolution, and the sine keeps its trtol and step limit, since the 200 ps limit moved both figures by more than 0.5 dB on this version too.

## Run time of one signoff run

Four `.ci/run`s of this version's decks on clean clones, 8 jobs on 8 cores, with the flow on 8 threads beside them (`python3 scripts/run_times.py`):

| Run | Sum of all runs (min) | Longest (min) | sine, three runs (s) | rank, three runs (s) | model (s) | flow (s) |
|---|---|---|---|---|---|---|
| first, logic fault not caught | 197.2 | 25.5 | 4,117 | 3,574 | 1,533 | 1,087 |
| second, logic fault not caught | 204.9 | 27.2 | 4,388 | 3,562 | 1,629 | 1,057 |
| third, the README's figures | 223.8 | 28.4 | 4,679 | 4,101 | 1,701 | 1,236 |
| fourth, documents changed since the third, the README's run-time table | 220.8 | 27.9 | 4,596 | 4,030 | 1,673 | 1,236 |

Every figure of the four runs was the same. The sine at tt takes 40,507 iterations in each, and took 1,541 s in the third run against 1,147 s beside five other runs, so the load of the CI run itself costs about a third of each whole-circuit run, and the sum moved between 197 and 224 minutes from run to run. The budget of 170 minutes is missed by 27 to 54 minutes, and run-time stands in signoff/pending. Attempts on this version, besides the earlier settings above:

- rank with xtrtol 7 is kept, 14% fewer iterations.
- The flow's placement padding is kept, 1,592 s down to 1,220 s with three threads (doc/flow.md).
- The sine's 200 ps step limit, 24% fewer iterations, moved sfdr_dbc by 0.55 dB and residual_dbc by 0.99 dB, and is out.
- step with xtrtol 7, 15% fewer iterations, moved settle_up_ns by 0.053 ns, and is out.

Not tried: the sine with fewer lead-in samples (8% of the sine), the model bench's 63 cell currents from one operating point in place of 63 (about 2 minutes), the flow's threads matched to the cores left free, and a smaller controller, since each iteration of detailed routing costs about two minutes on three threads whatever its violation count (doc/flow.md).

## CPU time of one CI run

The budget is counted in CPU time, user plus system, since the elapsed times above count the wait of 8 runs and the flow's threads on 8 cores as well as their work (the design review, round three, case 5). `.ci/run` ends by printing the CPU time of every process it waited for (bash's `times`), and scripts/cpu_sampler.py, started beside a run, reads the user and system time of every process of the clone from /proc five times a second and files it under the run folder that the process works for (its SIGNOFF_DIR, or its working folder). Two `.ci/run`s of this version on clean clones, pinned to two cores with `taskset -c 0,1` and with the sampler on a third core:

| Run | Wall time (min) | CPU time, `times` (min) | CPU time, sampler (min) | sine, three runs (s) | model (s) | flow (s) | rank, three runs (s) | Longest run (min) |
|---|---|---|---|---|---|---|---|---|
| first, preamp_tail_current failed at ss_cold | 62.2 | not printed, the run stopped at the failure | 116.9 | 2,853 | 917 | 1,374 | 595 | 22.9 |
| second, the README's figures | 63.4 | 121.9 | 119.7 | 2,785 | 1,043 | 1,486 | 610 | 24.8 |

Against the built specification's 167 CPU minutes on 8 cores and 143 on two (the design review's measurement), the sine at chgtol 1e-13 costs about 1.4 times its earlier iterations, and rank on the comparator path a third of the whole circuit's CPU time. The two-core wall time leaves 57 minutes of CI's two hours.

## Chosen settings

- step: bypass off, chgtol 1e-12, 100 ps step limit. Every figure moved by 0.03 ns or less (settle_up_ns by 0.027 ns), in 39% of the iterations. The 200 ps limit moved settle_up_ns by 0.054 ns and is out.
- rank: bypass off, chgtol 1e-12, xtrtol 7. sink_diff_pct moved by 0.0013% and the decisions did not change, in 39% of the iterations. out_drop_units moved from 1.983 to 2.003, because bypass no longer biases it. The tester also holds code 0 until the select, so the first 265 ns no longer switch the array (the full-scale steps there had 6.3 timepoints a ns against 3.1 in the quiet pair test). With the array quiet before the select, test_go rises at 52 ns in place of 252 ns, and every window of the measurement moved 200 ns earlier with it. On the same settings the CI run at tt took 45,276 iterations and read sink_diff_pct 0.491447, cal_drop_mv 313.022 and out_drop_units 2.00442 with the select at 265 ns; with the select at 65 ns it took 39,506 iterations and read the same three figures to every digit printed.
- sine: bypass off, chgtol 1e-13 and the 100 ps step limit, chosen against a reference at reltol 1e-5 (the next section). Until then it ran at chgtol 1e-12, which read sfdr_dbc and residual_dbc 0.78 dB and 0.68 dB above the reference at tt.
- core_settle: KLU and a 50 ps step limit, which moved settle_ns by 0.005 ns in an eighth of the time.
- deadzone: solver settings unchanged; the decision is read after the second evaluating edge, which moved no flip point in ten samples, in a third of the time.

## The sine against a reference

For the sine's SFDR and residual the rule of the run-time budget is looser than the resolution of 0.1 dB above: a setting is kept where both figures lie within 0.3 dB of a run at reltol 1e-5 with the default chgtol. Two reference runs at tt, reltol 1e-5 with chgtol 1e-12 and with the default, differ by 0.08 dB and 0.28 dB, so that is as close as a reference can say. We ran the reference and two candidates at ss_cold, the corner with the lowest residual, with `signoff sim signoff/verso_steer.toml sine --corner ss_cold` on copies of the project that differed only in the sine's options line, one thread each and three runs side by side. Those copies still held bias_gen's earlier preamp tail branch and the comparator's schematic, which are idle in the sine. The tt rows come from the runs of the earlier sections on the same sine.

| Corner | Setting | Iterations | Elapsed (s) | sfdr_dbc | residual_dbc | residual_rms_lsb |
|---|---|---|---|---|---|---|
| tt | reltol 1e-5, chgtol default (reference) | 156,252 | | 55.14 | 67.72 | |
| tt | reltol 1e-4, chgtol 1e-12 (before) | 40,507 | | 55.92 | 68.40 | 0.0423 |
| tt | reltol 1e-4, chgtol 1e-13 (chosen) | 55,826 | | 55.33 | 67.66 | 0.0420 |
| tt | reltol 1e-4, chgtol 5e-14 | 64,301 | | 55.21 | 67.49 | 0.0421 |
| ss_cold | reltol 1e-5, chgtol default (reference) | 162,123 | 2,466 | 55.81 | 68.33 | 0.0473 |
| ss_cold | reltol 1e-4, chgtol 1e-12 (before, CI run) | | | 55.78 | 66.32 | 0.062 |
| ss_cold | reltol 1e-4, chgtol 1e-13 (chosen) | 58,220 | 869 | 55.82 | 68.21 | 0.0481 |
| ss_cold | reltol 1e-4, chgtol 5e-14 | 66,494 | 1,002 | 55.81 | 68.25 | 0.0488 |

At chgtol 1e-13 both figures lie within 0.19 dB of the reference at tt and within 0.12 dB at ss_cold, in 36% of the reference's iterations. chgtol 1e-12 read the residual 2.0 dB low at ss_cold and 0.7 dB high at tt, so the earlier CI figures of the residual were off by more than the gap between corners. chgtol 5e-14 is no closer to the reference and costs 15% more, so 1e-13 is kept for the sine and for the model bench's transistor record. The model record at tt then read residual_transistor_dbc 67.53 against 67.31 at chgtol 1e-12, in 54,082 transient iterations against 38,700 (`signoff sim signoff/verso_steer.toml model --corner tt`).

## The model bench's transistor record

benches/model_sine.sp runs the cut-down circuit (array_core extracted, driver_bank, clock_buffer, bias_gen and the on[] source in d_cosim) with the sine bench's settings. At tt and chgtol 1e-12 one run took 1,242 s through signoff with other jobs on the machine: 24 s to read the deck, 127 s for the 65 operating points of the cell currents (ngspice starts every operating point afresh, 39 iterations each) and 1,089 s for the transient (38,700 iterations, 9,654 accepted and 869 rejected timepoints, 4.0 iterations a timepoint). Loading the devices took 74% of the transient and factoring 11%. A clock period holds 134 timepoints, 25 in the ns after a falling edge, 23 after a rising edge and 85 at the 100 ps step limit, so the cut-down circuit costs as many iterations a ns as the whole sine; only its shorter record (two lead-in samples in place of eight) saves time.

| Setting, tt | Transient iterations | residual_dbc | residual_rms_lsb | Settled levels |
|---|---|---|---|---|
| 100 ps step limit (kept) | 38,700 | 67.314 | 0.0447 | |
| 200 ps step limit | 29,984 | 0.134 dB lower | 0.0010 higher | within 0.0001 LSB |
| `set xtrtol=7` | 33,023 | 2.74 dB lower | 0.0165 higher | within 0.0002 LSB |

Neither change is kept. XSPICE sets trtol to 1 in every deck that holds A devices (sine, step and rank too), and `set xtrtol` restores it, but not with the accuracy that the residual needs. With eight lead-in samples the 200 ps limit moved the residual by 0.06 dB to 0.075 dB; with two it moves by 0.13 dB.

rank_tie_without_sink and step_edge_delay_sweep add whole-circuit runs of their own (one rank and two step runs) and moved to `make records` (extra/records.toml). doc/recorded_runs.md keeps their results. In rank_tie_without_sink the two cal lines differ by microvolts, and there chgtol 1e-12 turned the tie into a ranking in one run of the version before this one, where the default kept the tie; on this version the row is met with chgtol 1e-12 (doc/recorded_runs.md). No row that CI judges rests on so small a difference.

## Rank on the comparator path

In a pair test the clock gate holds ck low, so 63 of the 65 latch drivers only hold their gate lines where code 0 left them. rank therefore runs on the comparator path (benches/rank.sp with benches/rank_path.spice, written by scripts/gen_array_netlists.py): bias_gen, the extracted array_core, the comparator, clock_buffer, the latch drivers of cells 5 and 9 and the logic in d_cosim. clock_buffer stays because the two drivers must capture code 0 on running ck edges before the select, and only the logic's clk_en through the gate's latch decides when ck stops low. Every other cell sits on outn, so its gp, ga and gb are held at vddd and its gn at vss, each through the output resistance of a latch driver in that state. Those resistances come from an operating point of latch_driver alone at tt with 1 uA drawn from each output:

| Line | Held at | Driver's output stage | Resistance |
|---|---|---|---|
| gp | vddd | 0.42/0.35 pfet pull-up | 14.6 kohm |
| gn | vss | two series 1/0.15 nfets | 1.33 kohm |
| ga, gb | vddd | 0.42/0.15 pfet | 7.56 kohm |

A ck edge into the same driver moved 6.7 fC, so the ck inputs of the 63 drivers left out are a 0.233 pF capacitor beside the 0.2 pF of ck wiring. The estimated wiring of dac_top and driver_bank stays on every net that the path keeps, held gate lines included. The whole-circuit deck is now benches/rank_whole.sp and runs in `make records`. Both decks include benches/rank_pair.inc, so the code, the trim sink, the timeline, the solver settings and the record are the same.

Runs at tt on this version with the extracted core, one thread each:

| Run | Deck | BSIM4 devices | Circuit equations | Iterations | Accepted, rejected timepoints | CPU (s) | ngspice analysis time (s) |
|---|---|---|---|---|---|---|---|
| `signoff sim extra/records.toml rank_whole --corner tt` | whole circuit | 3,012 | 16,884 | 34,077 | 8,046, 101 | 535 | 533.4 |
| `signoff sim signoff/verso_steer.toml rank --corner tt`, first run | comparator path | 744 | 4,784 | 34,133 | 8,047, 107 | not read | 199.7 |
| the same, second run | comparator path | 744 | 4,784 | 34,133 | 8,047, 107 | 175 | 177.7 |

CPU time is user plus system time of the ngspice process, read from /proc every 2 s until it ended, because ngspice's `rusage all` on this machine prints elapsed time and no CPU time. The whole-circuit run and the first run of the path ran at the same time, with a load average near 7.5 on the 8 cores. The second run of the path ran at a load average near 3.5.

Both decks read sink_diff_pct 0.49146 (0.491462 in the row), cal_drop_mv 313.02, out_drop_units 2.0044 (2.00442) and decisions (1, 0), so they agree to every digit printed and well within the 0.01% and 0.02 units that the rows resolve. The whole-circuit run repeated the figures and the 34,077 iterations of the xtrtol 7 run above. The figures agree because a gate draws no DC current, so a held line sits at exactly vddd or vss in both decks, and the cell currents and cal-line levels come from the same devices. The held lines differ only in how a kick through a switch's gate-drain capacitance settles, and the windows lie far from any edge.

The iterations differ by 56 (0.16%), since the time step is set by the clk edges and the bridges in both decks, and only the ck edges before the select move fewer driver nodes here. The saving is in the cost of an iteration. In the two runs made side by side the matrix load took 134 s against 378 s and factoring 28 s against 58 s, and the analysis 5.9 ms an iteration against 15.7 ms. A rank run at tt now takes a third to three eighths of the CPU time of the whole-circuit deck. The whole-circuit deck took 995 s of elapsed time for the same 34,077 iterations in the table of XSPICE's transient tolerance, beside four to seven other runs, so the cost of an iteration depends on what else the machine runs, and decks are best compared side by side, as here.

After the merge with bias_gen's new tail branch and the comparator's extraction, one `signoff sim signoff/verso_steer.toml rank --corner CORNER` run at each corner gave:

| Corner | sink_diff_pct | out_drop_units | Decisions | Whole circuit, last CI run of the earlier version |
|---|---|---|---|---|
| tt | 0.4920 | 2.0044 | (1, 0) | 0.491, 2.004 |
| ss_cold | 0.4688 | 2.0044 | (1, 0) | 0.468, 2.004 |
| ff_hot | 0.4951 | 1.9877 | (1, 0) | 0.495, 2.000 |

The two columns come from different versions, so they are not a comparison within the rows' resolution. out_drop_units at ff_hot moved by 0.012 units, inside the row's 1.98 to 2.02, and was not traced further: the whole-circuit deck was not run at ff_hot on this version.


## Extraction of the drawn blocks in the whole-circuit benches

Each drawn block gets its layout key in signoff/verso_steer.toml only if CI can pay for it. The runs below measured the cost one block at a time: `signoff sim signoff/verso_steer.toml BENCH --corner tt`, each in a clone of its own at the version with the decoupling at 1.01 pF a line and the second layout of driver_bank, whose configuration differed only in its [[cell]] entries. The last row is the third layout of driver_bank, run later in the same way but on a shared group of cores. Every other run had one core of its own (`taskset`) on a machine whose other cores were busy, and the CPU time is user plus system from `/usr/bin/time`, extraction included.

| Extracted blocks | sine CPU (s) | step CPU (s) | model CPU (s) | rank CPU (s) |
|---|---|---|---|---|
| array_core, comparator | 918 | 120 | 919 | 195 |
| and bias_gen | 851 | not run | not run | not run |
| and clock_buffer | 809 | 120 | 1,032 | 214 |
| and driver_bank | 1,419 | 200 | 1,501 | holds no driver_bank |
| and driver_bank, third layout | 1,336 | not run at tt (232 at ss_cold) | 1,488 | holds no driver_bank |

bias_gen and clock_buffer add 11 and 28 devices with 54 fF and 56 fF of wiring, and the spread of the first three sine rows (809 s to 918 s) is the noise of the measurement on a busy machine. driver_bank adds its 14,287 capacitors on 2,340 devices, and costs 65% more in the sine, 67% in the step and 45% in the model bench.

The same runs read:

| Extracted blocks | sine residual_dbc (bin) | sine sfdr_dbc | step settle_ns | model residual_transistor_dbc, residual_gap_db | rank sink_diff_pct |
|---|---|---|---|---|---|
| array_core, comparator | 74.70 (14) | 55.87 | 1.349 | 73.14, 0.07 | 0.4920 |
| and bias_gen | 75.77 (14) | 55.97 | not run | not run | not run |
| and clock_buffer | 75.18 (14) | 55.75 | 1.480 | 76.83, 3.67 | 0.4920 |
| and driver_bank | 61.05 (21) | 55.82 | 1.972 | 60.89, 12.27 | holds no driver_bank |
| and driver_bank, third layout | 67.67 (21) | 55.85 | not run at tt (2.219 at ss_cold) | 68.33, 4.83 | holds no driver_bank |

Before driver_bank's layout key went in, one whole `.ci/run` on a clean clone of that version (driver_bank's second layout with its first bench), pinned to two cores, took 66.2 minutes of wall time and 117.6 CPU minutes (bash `times`: 116.3 minutes user, 1.3 minutes system). The sampler gave the sine 2,089 s for its three runs (737 s the longest), the flow 1,093 s, the bank bench 1,189 s and the model 881 s. The bank bench of the third layout takes about 600 s for its whole configuration. With the increases above, 65% on the sine, 67% on the step and 45% on the model bench, the key adds about 32 CPU minutes, which puts a CI run near 140 CPU minutes with its longest run, a sine, near 20 minutes, inside the budget of 170 and 40 minutes. The key therefore went in.
