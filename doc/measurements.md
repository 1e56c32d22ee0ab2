# Measurements

The sine, step, rank, bias, deadzone, clock_gate and core_settle benches print their main figures from Python post scripts in benches/, which read what the deck left in the run folder and call the verso package. The definitions are those of the Verso-steer architecture, section "Benches and rows". Each definition below names the tests in tests/ that hold it, and `python3 -m pytest -q tests` runs them all.

## Inputs

The sine, step, rank and bias decks write their waveforms with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, so the first line names the columns and the rows share one time axis that ngspice spaces unevenly. Columns are read by name, in any order. A branch current may be named `i(vdda)` or `vdda#branch`, and the case of a name does not matter. The reader fails with the file and line on a missing or empty file, a header that does not start with `time`, a repeated column, a row of the wrong length, a field that is not a number, a value that is not finite and a time that does not increase.

Every post script reads `SIGNOFF_DIR` and `SIGNOFF_VDD`, prints figures as `name = number` and exits with status 1 and one `error:` line on any failure. Lines starting with `note:` explain a figure and are not figures.

## Clock edges

The bench clock `v(clk)` swings from 0 to vdd. A falling edge is the linear interpolation of the vdd/2 crossing, counted only once the clock has gone from above 70% to below 30% of vdd, so a glitch near the midpoint adds no edge. Edges are numbered from 0 in the order of the file, and the launching edge of a code is given to the post script by its number because the logic's latency sets it.

Where a measurement needs the clock period T, it takes the mean spacing of the edges that bound its window and fails when any spacing is more than 1% away from that mean.

Tests: `test_falling_edges_only`, `test_flat_clock_fails`, `test_record_window_with_offset`, `test_sfdr_uneven_clock`.

## SFDR

We take v = v(outp) - v(outn) over exactly 64 clock periods. The record starts at the launching edge plus an optional offset, and T is the mean spacing of the 65 falling edges that bound it. The record is resampled by linear interpolation at 16 points a period (1024 points) and transformed with no window, since 7 cycles in 64 periods is coherent. The carrier is bin 7. SFDR is the carrier over the largest other bin from bin 1 to bin 32 (fs/2 = 50 MHz), in dBc. The measurement fails when the largest bin in that range is not the carrier bin, which catches a record with the wrong number of cycles.

| Figure | Meaning |
|---|---|
| sfdr_dbc | carrier over the worst spur, dBc |
| carrier_mv | carrier amplitude of the differential output, peak, mV |
| spur_mhz | frequency of the worst spur, MHz |

Tests: `test_sfdr_known_harmonics` (a third harmonic 50 dB down, a second harmonic 40 dB down, and a 30 dB tone above fs/2 that must be ignored, each within 0.1 dB with the carrier amplitude within 0.1%), `test_sfdr_record_offset`, `test_sfdr_non_uniform_time` (steps of 2 ps to 6 ps in the first part of the record and 40 ps to 60 ps in the rest), `test_sfdr_wrong_carrier_bin` (6 and 8 cycles), `test_sfdr_record_too_short`, `test_post_sine`.

## Power

The power of each named supply source is the mean of -V * I over the SFDR record, with V = SIGNOFF_VDD and I its branch current column. ngspice counts a branch current into the source's + terminal, so a source that delivers power has a negative current. The mean is the exact integral of the piecewise-linear current over the window, so narrow current spikes at the clock edges are not lost to resampling.

The logic draws nothing from the bench supplies, so its power is an estimate from the synthesised netlist with this run's activity. The post script runs `scripts/logic/logic_power.py --vcd FILE --from-ns START --to-ns STOP` over the same window and takes its one `power_logic_mw` line. A missing script, a missing VCD, a non-zero exit, no such line, two of them, a line that does not parse or a value that is not above zero fails the post script after the analog figures are printed, so the bench never reports a logic power of zero.

| Figure | Meaning |
|---|---|
| power_NAME_mw | power delivered by source NAME, mW |
| power_analog_mw | sum over the named sources, mW |
| power_logic_mw | the logic's estimate, mW |
| power_mw | power_analog_mw plus power_logic_mw |

Tests: `test_power_constant_currents` (vdda, vddd and viref at known constant currents with a 1 A spike before the window), `test_window_mean_exact`, `test_logic_power_from_stub`, `test_logic_power_bad_output`, `test_logic_power_missing_script_or_vcd`, `test_post_sine`, `test_post_sine_fails_without_logic_power`, `test_post_sine_missing_supply`.

## Settling

We take v = v(outp) - v(outn) and measure the up step and the down step from their own launching edges. T is the mean spacing of the five edges from the launch to the fourth following launch. The final value is the mean of v from launch + 4T - 1 ns to launch + 4T. The settling time runs from the launching edge's 50% point to the last exit of v from the final value +/- 0.39 mV within the period from launch to launch + T. A disturbance later in that period (at the rising edge, for example) therefore restarts the count.

- When v stays inside the band from the launch on, the settling time is 0 and a note says so.
- When v is still outside the band at launch + T, the figure is T and a note says that it is the period or more.
- settle_ns is the worse of the two steps. On equal times an unsettled step counts as the worse.

The band crossing is interpolated linearly between ngspice's points, so the step bench must keep the time step short near the crossing. On the ngspice RC record in tests/cases (50 ps steps) the result is about 10 ps early.

| Figure | Meaning |
|---|---|
| settle_up_ns, settle_down_ns | settling of each step, ns |
| settle_ns | the worse of the two, ns |
| excursion_mv | largest \|v - final\| from launch + T to launch + 4T, over both steps, mV |
| step_mv | final value of the up step less the mean of v over the last ns before its launch, signed, mV |
| edge_ns | time from the up step's launching edge to the first crossing of the midpoint between the level before the preceding rising edge and the final value, searched from that rising edge, ns |

Tests: `test_settling_rc_from_falling_edge` (RC outputs starting at the falling edge with tau of 0.2 ns and 0.3 ns, a 200 mV step and an answer of tau * ln(200 mV / 0.39 mV), within 2 ps), `test_settling_ngspice_record`, `test_settling_wrong_edge_is_not_accepted` (the same output started at the rising edge half a period later must come out 5 ns longer), `test_settling_restarts_on_later_disturbance`, `test_final_value_before_fourth_launch`, `test_excursion_after_settling`, `test_not_settled_reports_the_period`, `test_inside_band_from_launch`, `test_settling_missing_clock`, `test_settling_too_few_edges`, `test_worst_settling_both_orders`, `test_post_step_worse_of_two` (up worse than down, then down worse than up), `test_post_step_not_settled`, `test_post_step_missing_file`. For edge_ns: `test_output_edge_after_launch` (an RC step 0.3 ns after the launch with tau of 0.2 ns gives 0.3 ns + tau ln 2 within 2 ps), `test_output_edge_early_move_is_negative` (the same step started at the rising edge half a period early gives -5 ns + tau ln 2), `test_output_edge_needs_a_step`, `test_output_edge_missing_crossing`.

## Dead-zone half-width

The deadzone bench writes deadzone.txt in the run folder with exactly two lines, `first_flip_mv = X` and `swapped_flip_mv = Y`, the trim points where the first and the swapped decision flip. The half-width is (Y - X) / 2 in mV, signed. Blank lines are ignored. A missing key, a repeated key, an unknown key, a line that is not `name = number` or a value that is not a finite number fails.

| Figure | Meaning |
|---|---|
| halfwidth_mv | dead-zone half-width at the cal inputs, signed, mV |

Tests: `test_deadzone_halfwidth_signed` (both signs), `test_deadzone_bad_file`, `test_post_deadzone`, `test_post_deadzone_garbled`.

## Pair rank

The rank bench runs one pair test of cells 5 and 9 with a trim sink on d5 that makes cell 5 0.5% larger. The deck writes rank.txt with v(cala), v(calb), v(outp), v(outn), v(vdda), v(test_first), v(test_second) and v(test_done). The supply V is v(vdda) from the record. A record without that column falls back to SIGNOFF_VDD, and a note says so.

Cell a is on calA in the straight window (1500 ns to 1530 ns) and on calB in the swapped window (2820 ns to 2850 ns). Each window ends 15 ns before a kept decision (1545 ns and 2865 ns). We take the mean drop of each cal line below V in each window (dA1, dB1 straight, dA2, dB2 swapped) and get the current ratio as

    Ia / Ib = sqrt((dA1 * dB2) / (dB1 * dA2))

in which both load resistances cancel. A drop below 10 mV means that no cell is on that line in that window, and the measurement fails.

The output drop compares the total drop of both outputs, 2V - v(outp) - v(outn), before the select (240 ns to 250 ns) with the straight window. Code 0 holds every cell on outn before the select, 63.75 units, so a pair that leaves both outputs completely gives 2 units.

The decisions test_first, test_second and test_done are read at 2915 ns, 10 ns after test_done rises. A level above V/2 is 1 and one below is 0. A level between 30% and 70% of V (the bridge's undefined level is V/2) is undecided and fails the post script. The analog figures are printed before the decisions are read, so they stay in run.log when a decision fails.

| Figure | Meaning |
|---|---|
| sink_diff_pct | 100 * (Ia / Ib - 1), % |
| cal_drop_mv | V less calB in the straight window, mV |
| out_drop_units | 63.75 * (total before - total selected) / total before, units |
| first, second, done | decisions at 2915 ns, 0 or 1 |
| tied | 1 when first equals second |
| ranked_ok | 1 when done = 1, first = 1, second = 0 and 0.45 <= sink_diff_pct <= 0.55 |

Tests: `test_sink_difference_unequal_loads` (cells 0.5% apart in both orders and 1% apart, with loads of 9.6 kohm and 11.3 kohm in both orders, within 1e-6 %), `test_sink_difference_reversed_phase`, `test_sink_difference_windows_exchanged` (both give -0.4975%), `test_sink_difference_before_select_fails`, `test_sink_difference_window_outside_record`, `test_sink_difference_window_on_kickback`, `test_output_drop_units` (1, 2 and 2.005 units), `test_output_drop_without_current`, `test_logic_level`, `test_logic_level_undecided`, `test_logic_level_outside_record`, `test_pair_verdicts`, `test_pair_verdicts_need_bits`, `test_post_rank` (first and second at (1, 0), (0, 1), (1, 1) and (0, 0)), `test_post_rank_sink_outside_band`, `test_post_rank_windows`, `test_post_rank_not_done`, `test_post_rank_undecided`, `test_post_rank_supply_from_signoff`, `test_post_rank_missing_column`, `test_post_rank_missing_file`, `test_post_rank_garbled`.

## Bias overshoot

The bias bench steps the reference current by 10% at 200 ns and writes bias.txt with v(vbn). The value before the step is the mean of v(vbn) from 150 ns to 199 ns, and the final value is its mean over the last 100 ns of the run. The overshoot is the largest excursion of v(vbn) past the final value in the direction of the step, from the step to the end of the run, in percent of the step. A falling step that undershoots its final value therefore gives a positive figure, and a response that approaches its final value from one side gives 0. A change of the settled value smaller than 1 mV is no step and fails.

| Figure | Meaning |
|---|---|
| overshoot_pct | excursion past the final value over the step, % |
| vbn_before_v | v(vbn) before the step, V |
| vbn_after_v | final value of v(vbn), V |

Tests: `test_overshoot_second_order` (damping of 0.25, 0.5 and 0.7, rising and falling, within 0.1 percentage point of exp(-pi zeta / sqrt(1 - zeta^2))), `test_overshoot_known_value` (16.3% at a damping of 0.5), `test_overshoot_overdamped`, `test_overshoot_flat_record_is_zero`, `test_overshoot_no_step`, `test_overshoot_window_after_step`, `test_overshoot_record_too_short`, `test_post_bias`, `test_post_bias_no_step`, `test_post_bias_missing_column`, `test_post_bias_missing_file`, `test_post_bias_garbled`.

## Clock gate

The clock_gate bench writes clock_gate.txt with v(clk), v(clk_en) and v(ck), the inputs and output of clock_buffer. The rising edges of clk are its vdd/2 crossings with the same 30% and 70% hysteresis as the falling edges above. A period runs from one rising clk edge to the next, so the stretch after the last rising edge is not judged. A ck pulse is a stretch of ck above vdd/2, from its rising to its falling crossing, both interpolated linearly, and belongs to the period in which it rises. A stretch cut by an end of the record is no pulse.

The enable of a period is v(clk_en) at the period's rising clk edge, as an ideal latch that is open while clk is low would hold it. It is 1 above vdd/2 and 0 below, and a level between 30% and 70% of vdd is undecided and fails. The post script then checks every period:

- A period with the enable at 1 holds exactly one ck pulse.
- A period with the enable at 0 holds no ck pulse, and ck stays below 30% of vdd throughout it.
- Every ck pulse reaches 70% of vdd, and ck falls below 30% of vdd between two pulses.
- No ck pulse rises before the first rising clk edge.

ck_min_pulse_ns is the shortest of every ck high pulse and every ck low gap between two consecutive pulses (the falling crossing of one to the rising crossing of the next), over the judged periods. A runt at a select edge therefore shows as its own width, and a pulse split in two shows as the gap inside it. The figures are printed before the checks, and any broken check exits with status 1, its first failure on the `error:` line and the others as notes.

| Figure | Meaning |
|---|---|
| ck_min_pulse_ns | shortest ck high pulse or low gap between pulses, ns |
| ck_pulses | ck pulses in the judged periods |
| ck_gated_periods | judged periods with the enable at 0 |
| ck_delay_ns | mean time from a period's rising clk edge to the rising crossing of its ck pulse, ns |
| ck_delay_spread_ns | largest less smallest of those times, ns, which shows a pulse that starts late |

Tests: `test_ungated_clock_pulse_shorter_than_gap` (pulses of 4.8 ns and gaps of 5.2 ns), `test_gated_clock_gap_shorter_than_pulse` (the reverse, with clk_en changing 0.3 ns after the rising edge as the logic drives it), `test_runt_at_select_edge` (a runt of 0.39 ns reaching 1.56 V gives 0.39 ns), `test_late_pulse_at_release_edge` (a pulse 0.46 ns late in a period whose enable was 0 fails, after printing 4.54 ns and a spread of 0.46 ns), `test_late_pulse_in_enabled_period`, `test_shortest_pulse_either_order` (4.5 ns and 4.2 ns in both orders), `test_split_pulse_gives_short_gap` (early and late in the record), `test_missing_pulse_in_enabled_period`, `test_runt_below_middle_in_gated_period`, `test_pulse_short_of_full_swing`, `test_ck_not_low_between_pulses`, `test_undecided_enable_at_clock_edge`, `test_no_ck_pulse`, `test_missing_record`, `test_garbled_record`, `test_record_without_ck`, `test_supply_not_set`, `test_pulses_cut_by_record_ends`, `test_rising_edges_interpolated`, `test_one_rising_edge_is_not_enough`, all in tests/test_clock_gate.py.

## Core settling

The core_settle bench drives every gate of array_core from two bench sources, steps the code from 0 to 255 and back, and writes core_settle.txt with v(outp), v(outn), v(gp0) and v(gn0). We take v = v(outp) - v(outn). The up step is launched at the 50% point of the one falling edge of v(gp0) and the down step at that of the one falling edge of v(gn0), each found as the clock edges above. The measurement fails when either gate falls other than exactly once, or when the down step does not come after the up step.

Each code is held 40 ns. The final value of a step is the mean of v over the last ns before its launch + 40 ns, and its initial value the mean over the last ns before its launch. The settling time runs from the launch to the last exit of v from the final value +/- 0.39 mV within 10 ns of the launch, by the same function and with the same notes as the step bench's settling above (0 when v stays inside the band, 10 ns and a note when v is still outside it at the end of the window). settle_ns is the worse of the two steps, and on equal times an unsettled step counts as the worse.

| Figure | Meaning |
|---|---|
| settle_up_ns, settle_down_ns | settling of each step, ns |
| settle_ns | the worse of the two, ns |
| step_mv | final value of the up step less its initial value, signed, mV |

Tests: `test_worse_of_two_steps` (RC outputs with tau of 0.3 ns and 0.2 ns in both orders and a 200 mV step give tau * ln(200 mV / 0.39 mV) within 2 ps, and a step of -200 mV), `test_counted_from_falling_gate_not_rising` (the rising gate 0.4 ns late moves nothing), `test_output_delay_counts`, `test_later_disturbance_restarts_count`, `test_disturbance_after_window_ignored`, `test_not_settled_in_window`, `test_gate_falls_twice`, `test_steps_in_wrong_order`, `test_record_too_short`, `test_missing_gate_column`, `test_missing_record`, `test_garbled_record`, `test_window_longer_than_hold`, all in tests/test_core_settle.py.

## Bench commands

| Bench | Post command |
|---|---|
| sine | `python3 benches/post_sine.py --launch K --cycles 7 --waves sine.txt --supplies vdda,vddd,viref --vcd logic_ports.vcd` |
| step | `python3 benches/post_step.py --up K --down L --waves step.txt` |
| rank | `python3 benches/post_rank.py --waves rank.txt` |
| bias | `python3 benches/post_bias.py --waves bias.txt` |
| deadzone | `python3 benches/post_deadzone.py --file deadzone.txt` |
| clock_gate | `python3 benches/post_clock_gate.py --waves clock_gate.txt` |
| core_settle | `python3 benches/post_core_settle.py --waves core_settle.txt` |

K is the number of the falling edge that launches the first sample of the sine record or the up step, counted from 0 in the deck's own clock, and L = K + 4 launches the down step 40 ns later. The sine script also takes `--offset-ns` to start the record later than the launching edge, and the step script takes `--band-mv` (0.39 by default). The core_settle script takes `--hold-ns`, `--window-ns` and `--band-mv`. The rank script takes its windows as `--straight-ns`, `--swapped-ns` and `--idle-ns`, each as START STOP, with `--decision-ns` and `--units`. The bias script takes `--step-ns`, `--before-ns START STOP`, `--final-ns` and `--least-step-mv`. Every default is the value given above.
