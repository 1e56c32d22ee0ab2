# Measurements

The analog benches print their figures from Python post scripts in benches/, which read what the deck left in the run folder and call the verso package. Only the deadzone deck's trim search and the co-simulation checks (logic_smoke and logic_pair) still decide inside their decks. The definitions are those of the Verso-steer architecture, section "Benches and rows". Each definition below names the tests in tests/ that hold it, and `python3 -m pytest -q tests` runs them all.

## Inputs

The sine, step, rank and bias decks write their waveforms with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, so the first line names the columns and the rows share one time axis that ngspice spaces unevenly. Columns are read by name, in any order. A branch current may be named `i(vdda)` or `vdda#branch`, and the case of a name does not matter. The reader fails with the file and line on a missing or empty file, a header that does not start with `time`, a repeated column, a row of the wrong length, a field that is not a number, a value that is not finite and a time that does not increase.

An ac sweep is written the same way with `frequency` as its first column, and each complex node voltage as two columns named `real(v(NODE))` and `imag(v(NODE))`. Operating points and noise totals are written with `print NAME ... > FILE`, one `name = number` line each. The reader of these value files takes the names it is asked for, in any case, and fails on a missing file, an empty file, a line that is not `name = number`, a name given twice, a missing name, a value that is not a finite number and, where the script asks for exactly its names, any other name. Decks set `numdgt=12` before writing a value file or a record whose figure resolves less than 1e-8 of the signal (the preamp's settling).

Every post script reads `SIGNOFF_DIR` and `SIGNOFF_VDD`, prints figures as `name = number` and exits with status 1 and one `error:` line on any failure. Lines starting with `note:` explain a figure and are not figures.

## Clock edges

The bench clock `v(clk)` swings from 0 to vdd. A falling edge is the linear interpolation of the vdd/2 crossing, counted only once the clock has gone from above 70% to below 30% of vdd, so a glitch near the midpoint adds no edge. Edges are numbered from 0 in the order of the file, and the launching edge of a code is given to the post script by its number because the logic's latency sets it. A rising edge is found the same way with the marks exchanged (comp_resolve's comp_clk, driver's clkin).

Where a measurement needs the clock period T, it takes the mean spacing of the edges that bound its window and fails when any spacing is more than 1% away from that mean.

Tests: `test_falling_edges_only`, `test_rising_edges_only`, `test_crossings_by_direction`, `test_flat_clock_fails`, `test_record_window_with_offset`, `test_sfdr_uneven_clock`.

## SFDR

The measurement takes v = v(outp) - v(outn) over exactly 64 clock periods. The record starts at the launching edge plus an optional offset, and T is the mean spacing of the 65 falling edges that bound it. The record is resampled by linear interpolation at 16 points a period (1024 points) and transformed with no window, since 7 cycles in 64 periods is coherent. The carrier is bin 7. SFDR is the carrier over the largest other bin from bin 1 to bin 32 (fs/2 = 50 MHz), in dBc. The measurement fails when the largest bin in that range is not the carrier bin, which catches a record with the wrong number of cycles.

| Figure | Meaning |
|---|---|
| sfdr_dbc | carrier over the worst spur, dBc |
| carrier_mv | carrier amplitude of the differential output, peak, mV |
| spur_mhz | frequency of the worst spur, MHz |

Tests: `test_sfdr_known_harmonics` (a third harmonic 50 dB down, a second harmonic 40 dB down, and a 30 dB tone above fs/2 that must be ignored, each within 0.1 dB with the carrier amplitude within 0.1%), `test_sfdr_record_offset`, `test_sfdr_non_uniform_time` (steps of 2 ps to 6 ps in the first part of the record and 40 ps to 60 ps in the rest), `test_sfdr_wrong_carrier_bin` (6 and 8 cycles), `test_sfdr_record_too_short`, `test_post_sine`.

## Residual

The SFDR of this record sits on the quantization floor of its 64 codes (55.83 dBc for the ideal zero-order hold), so the sine bench also prints what the analog part adds. The residual is the differential output v less the ideal zero-order hold of the same codes, scaled and delayed to match v at the carrier bin.

- The codes are sine_code(n) of scripts/logic/make_code_patterns.py, the generator of the bench's code source, with sample 0 launched at edge K. The post script loads that generator, so the two never hold separate tables.
- The hold changes to code n at falling edge K + n as found in the record, so clock period and edge spacing come from the run.
- The window is that of the SFDR (64 periods from the launching edge plus its offset), with bins 1 to 31 below fs/2. Bin k of v is the exact integral of the piecewise-linear record against exp(-j 2 pi k t / 64T), and bin k of the hold is the same integral over its flat steps. The 16-point resampling of the SFDR is not used here, because it folds the images of each output transition back into the band.
- The complex ratio of v to the hold at the carrier bin gives a gain g and a delay tau, and bin k of the hold is scaled by g exp(-j w_k tau). The gain is signed, so a sign flip of the output (outp and outn exchanged) changes g and leaves the residual's magnitudes as they were. Of the delays that fit, the one of smallest magnitude is taken, which lies within a quarter of the carrier period (22.9 ns). An output delayed by more than that would be matched with the wrong sign and fail the row.

residual_dbc is the carrier of v over the largest residual bin from 1 to 31 (the carrier bin is zero by construction). residual_rms_lsb is the rms of the residual over bins 1 to 31, sqrt(2 sum |R_k|^2) for the complex coefficients R_k, in LSB. One LSB moves 7.8125 uA from one 50 ohm load to the other, which is 0.39 mV on each side and 0.78125 mV differential. The measurement fails on a window that starts before the first code's edge, too few codes for the window, or a zero carrier.

| Figure | Meaning |
|---|---|
| residual_dbc | carrier over the largest residual bin from 1 to 31, dBc |
| residual_bin | bin of that largest residual, 21 for the third harmonic |
| residual_rms_lsb | rms of the residual over bins 1 to 31, LSB of 0.78125 mV differential |

A note gives the matched gain in mV a code and the delay. On a schematic sine run at tt (`signoff sim signoff/verso_steer.toml sine --corner tt` on the netlist with source_array, switch_quad and dac_slices, before array_core and driver_bank took their place), the largest residual bin is the third harmonic at 68.7 dBc, the rms is 0.040 LSB, and the hold is matched with -0.783 mV a code and 0.657 ns. The same record through the 16-point resampling would give bin 14 at 65.2 dBc, and at 256 points a period bin 21 at 68.75 dBc, which is why the integrals are exact.

Tests: `test_residual_known_harmonics` (the hold through a delay of 0.4 ns with a third harmonic 65 dB below the carrier, one 70 dB below with its sign flipped, and the second and third harmonics at 68 and 72 dB in both orders, each within 0.1 dB with the rms within 0.1%), `test_residual_matches_gain_and_delay` (a delay of 10.4 ns), `test_residual_first_order_settling` (the hold through 0.4 ns and a first-order settling of 0.15 ns leaves no bin above -100 dBc), `test_residual_sign_flip`, `test_residual_ignores_bins_above_band`, `test_residual_of_a_plain_sine_is_quantization`, `test_residual_needs_codes`, `test_residual_window_before_codes`, `test_fourier_bins_exact_on_coarse_points`, `test_post_sine_residual` (straight and flipped), `test_post_sine_residual_missing_input` (no clock, no v(outn), a record 30 ns short).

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

The measurement takes v = v(outp) - v(outn) and measures the up step and the down step from their own launching edges. T is the mean spacing of the five edges from the launch to the fourth following launch. The final value is the mean of v from launch + 4T - 1 ns to launch + 4T. The settling time runs from the launching edge's 50% point to the last exit of v from the final value +/- 0.39 mV within the period from launch to launch + T. A disturbance later in that period (at the rising edge, for example) therefore restarts the count.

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

## Drain headroom

The step deck also writes v(xdut.d5) and v(xdut.d63), the drains of a unary and a binary cell that switch on both steps. drain_min_v is the lowest of the two from 60 ns to the end of the record, and a note names the drain that set it. The drains are given by `--drains` and the start by `--drain-from-ns`. A missing drain column fails after the settling figures are printed.

| Figure | Meaning |
|---|---|
| drain_min_v | lowest switching drain from 60 ns to the end, V |

Tests: `test_post_step_lower_drain` (dips to 1.2 V and 1.3 V, in both orders, with a deeper dip before 60 ns that must be ignored), `test_post_step_drain_to_end_of_record`, `test_post_step_missing_drain`.

## Driver

The driver deck writes driver.txt with v(clkin), v(gp0), v(gn0), v(d0), v(cala) and v(vdda), for one cell driven by a code that rises before falling clkin edge 1 and falls before edge 3.

- driver_delay_ns runs from falling clkin edge 1 to the first vdd/2 fall of gp0, searched from the rising clkin edge before it. A gate that moves on the rising edge therefore gives 5 ns more, and one that moves half a period early gives a negative delay.
- The gates cross twice from 14 ns on, once for each code change. The crossing is where gp0 - gn0 changes sign, by linear interpolation, and the level is gp0 there. crossing_v is the higher of the two.
- drain_min_v is the lowest of v(d0) from 14 ns to 40 ns.
- cal_leak_na is the mean of v(vdda) - v(cala) from 14 ns to 40 ns over the deck's 10 kohm load on cala (`--cal-load-kohm`). The cell's cal switches stay off, so this is the leakage of one off cal switch, with the gate kicks averaged out over the window.

The window can be moved with `--window-ns`. Fewer than two crossings in it fails.

| Figure | Meaning |
|---|---|
| driver_delay_ns | falling clkin edge to the gp0 fall, ns |
| crossing_v | higher of the two gate crossings, V |
| drain_min_v | lowest drain of the driven cell, V |
| cal_leak_na | leakage of one off cal switch into cala, nA |

Tests: `test_post_driver_higher_crossing` (0.36 V and 0.21 V in both orders), `test_gate_crossings_both_directions`, `test_post_driver_lowest_drain_in_window`, `test_post_driver_early_gate_is_negative`, `test_post_driver_rising_edge_launch`, `test_post_driver_one_crossing`, `test_post_driver_cal_leakage` (21.6 nA and 2.7 nA with a kick before the window), `test_post_driver_missing_column`, `test_post_driver_missing_file`.

## Preamp

The comp_preamp deck writes three files. preamp_op.txt holds the operating point (v(cala), v(calb), the preamp outputs, its tail node and i(vssc), the current of the comparator's ground). With comp_clk low and the RS latch in one of its states the latch draws only leakage, so i(vssc) is the preamp tail current to within a few nA, and it holds on the extraction, whose devices have no stable names. At its metastable point the latch draws crowbar current through the same ground: at ss_cold the operating point first landed there with q at 0.78 V and read 34.4 uA against 30.4 uA in the tail device, so the deck holds q low through 10 kohm and the script fails when v(q) lies between 10% and 90% of the supply (`test_post_comp_preamp_latch_between_states`). preamp_ac.txt holds the ac sweep from 1 kHz to 1 GHz at 20 points a decade, and preamp_tran.txt holds the 2 mV trim step at 20 ns.

- The gain is |v(prep) - v(pren)| over |v(calb) - v(cala)| at the first frequency of the sweep.
- bw_hz is the first frequency where that ratio falls through its first value over sqrt(2), and cal_bw_hz is the same for the cal-line difference alone. The crossing is interpolated linearly in frequency, as ngspice's meas does on an ac sweep.
- A settling time runs from the step at 20 ns to the last entry of the signal into its final value +/- 1e-4 of the step. The level before the step is the signal at 19 ns, and the final value is its mean from 1200 ns to 1300 ns. settle_ns is taken on the preamp output difference and cal_settle_ns on the cal-line difference.

A step smaller than 0.1 mV, or a signal still outside the band at the end of the record, fails.

The deck also writes tail_branch_op.txt, the [vds] and [vdsat] of the inner kit model of each device of bias_gen's preamp tail branch (xmir_a, xmir_b, xmirc, xpd, xpo, xtail). tail_margin_mv is the least of |vds| - |vdsat| over them, and a note names the device. A device whose two values differ in sign conducts backwards and fails, as does a missing or garbled value.

| Figure | Meaning |
|---|---|
| cal_v | v(cala) at the operating point, V |
| pre_cm_v | mean of the preamp outputs, V |
| pair_vds_v | pre_cm_v less the tail node, V |
| tail_vds_v | tail node, V |
| tail_ua | tail current, uA |
| tail_margin_mv | least Vds above Vdsat in bias_gen's tail branch, mV |
| gain | low-frequency gain from the cal lines to the preamp outputs |
| bw_hz, cal_bw_hz | 3 dB frequency of the preamp and of the cal lines, Hz |
| settle_ns, cal_settle_ns | settling to 1e-4 of the trim step, ns |

Tests: `test_post_comp_preamp` (a gain of 10.3, poles at 10 MHz and 14.5 MHz in both orders, settling with tau of 20 ns and 16 ns against tau ln 1e4), `test_corner_frequency_linear_in_frequency`, `test_corner_frequency_missing`, `test_relative_settling_known_tau`, `test_relative_settling_counts_the_last_entry`, `test_relative_settling_no_step`, `test_relative_settling_not_settled_at_end`, `test_post_comp_preamp_missing_operating_point`, `test_post_comp_preamp_garbled_operating_point`, `test_post_comp_preamp_missing_sweep`, `test_post_comp_preamp_tail_margin` (the least margin on either device), `test_post_comp_preamp_tail_branch_missing`, `test_post_comp_preamp_tail_branch_garbled`, `test_saturation_margin_picks_the_least` (both orders), `test_saturation_margin_either_sign`, `test_saturation_margin_triode_is_negative`, `test_saturation_margin_bad_input`.

## Comparator decisions

The comp_resolve deck writes resolve.txt with v(vdda), v(clk), v(q), both cal lines, i(vddc) and the latch nodes v(xcomp.xp) and v(xcomp.xn). V is v(vdda) at the first point, and the evaluating edges are the rising clk edges.

- Decision k is q read 30 ns after evaluating edge k and is 1 above V/2. The expected decisions are 1, 1, 0, 0, 1, 1, since the 0.1 mV trim changes sign after the second and the fourth.
- A decision that repeats the one before must also keep q above 80% of V (below 20% for a 0) from 5 ns before its edge to its read, so a glitch at a repeating edge is caught.
- decisions_ok is 1 when every decision reads as expected and every repeat holds, and 0 otherwise with a note for each miss.
- For each decision that changes q, the delay runs from its edge to q's V/2 crossing in the new direction, searched from 10 ns before the edge. q_fall_ns and q_rise_ns are the slowest of each kind, and resolve_ns is the slower of the two. The expected decisions must change q both ways, and a q that never crosses fails.
- winner_dip_v is the lowest of max(xp, xn) from 150 ns to 990 ns.
- power_uw is V times the mean of -i(vddc) from 160 ns to 960 ns, less the currents that the bench draws through cal_load (the two sources, 62.5 uA, and the two 10 Mohm resistors at the mean cal-line levels).

| Figure | Meaning |
|---|---|
| decisions_ok | 1 when all six decisions are right and held |
| q_fall_ns, q_rise_ns | slowest delay from the evaluating edge to q, each direction, ns |
| resolve_ns | the slower of the two, ns |
| winner_dip_v | lowest level of the winning latch node, V |
| power_uw | comparator power without the cal-line currents, uW |

The expected decisions, the read delay and the windows are given by `--expect`, `--read-ns`, `--dip-ns` and `--power-ns`, and the bench's cal sources by `--cal-ua` and `--cal-ohms`.

Tests: `test_post_comp_resolve` (fall 1.8 ns and rise 1.7 ns in both orders, and the power), `test_post_comp_resolve_lowest_winner` (dips of 0.85 V and 0.95 V on either node in both orders), `test_post_comp_resolve_late_decision`, `test_post_comp_resolve_glitch_on_repeat`, `test_post_comp_resolve_other_pattern`, `test_post_comp_resolve_q_never_falls`, `test_post_comp_resolve_missing_column`, `test_comparator_decisions_too_few_edges`.

## Noise

The noise deck writes noise_ac.txt, the ac sweep from 1 Hz to 1 GHz with only cala driven (an ac-only current source, since the two cells carry the DC), and noise_totals.txt, a print of every integrated total in ngspice's noise2 plot from 1 kHz to 1 GHz. The gain and bw_hz are taken as for the preamp. The latch samples the whole output noise, so a noise is referred to the input by the low-frequency gain.

The device totals of the noise2 plot are grouped by the top-level instance they sit in: a mosfet's own total (onoise_total.m.PATH.msky130_fd_pr__MODEL, whose sources carry further suffixes), a kit resistor's body and head (onoise_total_r.PATH.rbody and .rhead) and the deck's own resistors (onoise_total_rNAME, without the _1overf and _thermal parts). The groups must add up to onoise_total squared within 2%, so a source the script does not read fails the run rather than drops out. input_uv is the comparator's own group over the gain, input_total_uv is onoise_total over the gain, and input_cells_uv is the rest (the two cells, bias_gen and the deck's resistors).

cal_load_pct is the share of the two cal-load resistors in the comparator's own output noise power, and pair_pct that of the input pair. The script names them from the netlist that the run simulated (cells.spice in the run folder, or `--netlist`): the cal loads are the res_high_po devices of the comparator on cala or calb, and the pair the nfets that cala or calb gates, so the names hold on the schematic (onoise_total_r.xcomp.xra.x0.rbody and so on) and on an extraction whose devices are renumbered and whose pair is split into fingers.

Poly resistors that make no noise in .noise would leave input_uv low without any error. When cal_load_pct is under 1% the script fails after printing the other figures, and input_uv is not printed. A note says that the noise figures are .noise estimates.

| Figure | Meaning |
|---|---|
| input_uv | input-referred noise of the comparator's own devices, uV rms |
| input_total_uv | input-referred noise with the two selected cells and bias_gen, uV rms |
| input_cells_uv | the part of input_total_uv that is not the comparator's, uV rms |
| output_uv | integrated output noise across the preamp outputs, all sources, uV rms |
| gain | low-frequency gain from the cal lines to the preamp outputs |
| bw_hz | 3 dB frequency of the preamp, Hz |
| cal_load_pct, pair_pct | shares of the cal loads and of the input pair in the comparator's output noise power, % |

Tests: `test_post_noise` (668 uV of the comparator and 844 uV in all, with suffixed parts that must not count), `test_post_noise_silent_cal_load` (0.807% fails), `test_post_noise_unread_source` (a cell left out adds up to 87.4% and fails), `test_noise_by_block`, `test_post_noise_missing_total`, `test_post_noise_missing_netlist`, `test_post_noise_garbled_total`, `test_noise_shares_need_noise`, `test_noise_sources_of_the_schematic`, `test_noise_sources_of_an_extraction`, `test_noise_sources_need_the_comparator_and_both_lines`.

## Unit cells

The unit_mismatch deck prints v(mm_switch) (the kit's MC_MM_SWITCH) and the 65 drain currents i(vd0) to i(vd64) into unit_cells.txt. Cells 0 to 62 are unary, and 63 and 64 are the 1-LSB and 2-LSB cells.

- mean_ua is the mean unary current, sigma_pct the sample standard deviation (n - 1) of the unary currents over that mean, and spread_pct the largest less the smallest over the mean.
- lsb1_units and lsb2_units are the binary cells over the unary mean.
- A unary current that is not above zero fails.
- In a sampled run (v(mm_switch) above 0.5) a sigma under 0.01% means the mismatch was lost. The script then fails after printing the other figures, and sigma_pct is not printed, so the row fails on a missing figure instead of passing on zero.

| Figure | Meaning |
|---|---|
| sigma_pct | sample sigma of the 63 unary currents over their mean, % |
| mean_ua | mean unary current, uA |
| spread_pct | largest less smallest unary current over the mean, % |
| lsb1_units, lsb2_units | binary cells over the unary mean |

Tests: `test_post_unit_mismatch` (31 cells 2% above the unit, 31 below and one on it, shuffled, for a sigma of exactly 2% that the population formula would put at 1.984%), `test_post_unit_mismatch_nominal_run`, `test_post_unit_mismatch_sampled_run_without_mismatch`, `test_post_unit_mismatch_missing_value`, `test_post_unit_mismatch_extra_cell`, `test_post_unit_mismatch_garbled`, `test_cell_statistics_reversed_current`.

## Dead-zone half-width

The deadzone bench writes deadzone.txt in the run folder with exactly two lines, `first_flip_mv = X` and `swapped_flip_mv = Y`, the trim points where the first and the swapped decision flip. The half-width is (Y - X) / 2 in mV, signed. Blank lines are ignored. A missing key, a repeated key, an unknown key, a line that is not `name = number` or a value that is not a finite number fails.

| Figure | Meaning |
|---|---|
ties_half_percent is 1 when |half-width| exceeds the cal-line difference of a pair 0.5% apart and 0 otherwise, since such a die ties that pair. The difference is 0.5% of the unit current times the nominal cal load, 0.005 x 31.25 uA x 10 kohm = 1.5625 mV (`--pair-pct`, `--unit-ua`, `--cal-load-kohm`). Its mean over the samples is the fraction of dies that tie a 0.5% pair.

| Figure | Meaning |
|---|---|
| halfwidth_mv | dead-zone half-width at the cal inputs, signed, mV |
| ties_half_percent | 1 when the dead zone ties a 0.5% pair, else 0 |

Tests: `test_deadzone_halfwidth_signed` (both signs), `test_deadzone_bad_file`, `test_post_deadzone` (half-widths of 2 mV and -2 mV above 1.5625 mV, 1.55 mV and -1.5 mV below it), `test_post_deadzone_other_pair`, `test_post_deadzone_bad_pair`, `test_post_deadzone_garbled`, `test_pair_signal_known_answer`, `test_pair_signal_bad_input`, `test_ties_pair_both_signs`, `test_ties_pair_bad_input`.

## Pair rank

The rank bench runs one pair test of cells 5 and 9 with a trim sink on d5 that makes cell 5 0.5% larger, on the comparator path in CI and on the whole circuit (rank_whole) in `make records`, with the same post script. The deck writes rank.txt with v(cala), v(calb), v(outp), v(outn), v(vdda), v(test_first), v(test_second) and v(test_done). The supply V is v(vdda) from the record. A record without that column falls back to SIGNOFF_VDD, and a note says so.

Every window follows the select edge S (`--select-ns`, 65 ns for the deck's go_at of 52 ns) and the clk period (10 ns), since the logic keeps its decisions at S + 128 and S + 260 cycles and raises test_done at S + 264. Cell a is on calA in the straight window and on calB in the swapped window, each the 30 ns that end 15 ns before a kept decision (1300 ns to 1330 ns and 2620 ns to 2650 ns for S = 65 ns). The measurement takes the mean drop of each cal line below V in each window (dA1, dB1 straight, dA2, dB2 swapped) and gets the current ratio as

    Ia / Ib = sqrt((dA1 * dB2) / (dB1 * dA2))

in which both load resistances cancel. A drop below 10 mV means that no cell is on that line in that window, and the measurement fails.

The output drop compares the total drop of both outputs, 2V - v(outp) - v(outn), before the select (S - 25 ns to S - 15 ns, 40 ns to 50 ns) with the straight window. Code 0 holds every cell on outn before the select, 63.75 units, so a pair that leaves both outputs completely gives 2 units.

The decisions test_first, test_second and test_done are read 10 ns after test_done rises, at S + 2650 ns (2715 ns). A level above V/2 is 1 and one below is 0. A level between 30% and 70% of V (the bridge's undefined level is V/2) is undecided and fails the post script. The analog figures are printed before the decisions are read, so they stay in run.log when a decision fails.

| Figure | Meaning |
|---|---|
| sink_diff_pct | 100 * (Ia / Ib - 1), % |
| cal_drop_mv | V less calB in the straight window, mV |
| out_drop_units | 63.75 * (total before - total selected) / total before, units |
| first, second, done | decisions at 2715 ns, 0 or 1 |
| tied | 1 when first equals second |
| ranked_ok | 1 when done = 1, first = 1, second = 0 and 0.45 <= sink_diff_pct <= 0.55 |

Tests: `test_sink_difference_unequal_loads` (cells 0.5% apart in both orders and 1% apart, with loads of 9.6 kohm and 11.3 kohm in both orders, within 1e-6 %), `test_sink_difference_reversed_phase`, `test_sink_difference_windows_exchanged` (both give -0.4975%), `test_sink_difference_before_select_fails`, `test_sink_difference_window_outside_record`, `test_sink_difference_window_on_kickback`, `test_output_drop_units` (1, 2 and 2.005 units), `test_output_drop_without_current`, `test_logic_level`, `test_logic_level_undecided`, `test_logic_level_outside_record`, `test_pair_verdicts`, `test_pair_verdicts_need_bits`, `test_post_rank` (first and second at (1, 0), (0, 1), (1, 1) and (0, 0)), `test_post_rank_sink_outside_band`, `test_post_rank_windows`, `test_post_rank_windows_follow_the_select` (records 200 ns and 1300 ns later read with --select-ns give the same figures, and read at the default select they do not pass), `test_post_rank_not_done`, `test_post_rank_undecided`, `test_post_rank_supply_from_signoff`, `test_post_rank_missing_column`, `test_post_rank_missing_file`, `test_post_rank_garbled`.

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

The enable of a period is v(clk_en) at the period's rising clk edge, as an ideal latch that is open while clk is low would hold it. It is 1 above vdd/2 and 0 below, and a level between 30% and 70% of vdd is undecided and fails. The post script then counts the broken checks of every period as ck_faults:

- A period with the enable at 1 holds exactly one ck pulse.
- A period with the enable at 0 holds no ck pulse, and ck stays below 30% of vdd throughout it.
- Every ck pulse reaches 70% of vdd, and ck falls below 30% of vdd between two pulses.
- No ck pulse rises before the first rising clk edge.

ck_min_pulse_ns is the shortest of every ck high pulse and every ck low gap between two consecutive pulses (the falling crossing of one to the rising crossing of the next), over the judged periods. A runt at a select edge therefore shows as its own width, and a pulse split in two shows as the gap inside it. Each broken check is printed as a note. A record that cannot be judged (no ck pulse, an undecided enable, a missing column) exits with status 1.

| Figure | Meaning |
|---|---|
| ck_min_pulse_ns | shortest ck high pulse or low gap between pulses, ns |
| ck_pulses | ck pulses in the judged periods |
| ck_gated_periods | judged periods with the enable at 0 |
| ck_delay_ns | mean time from a period's rising clk edge to the rising crossing of its ck pulse, ns |
| ck_delay_spread_ns | largest less smallest of those times, ns, which shows a pulse that starts late |
| ck_faults | broken checks over the judged periods |

Tests: `test_ungated_clock_pulse_shorter_than_gap` (pulses of 4.8 ns and gaps of 5.2 ns), `test_gated_clock_gap_shorter_than_pulse` (the reverse, with clk_en changing 0.3 ns after the rising edge as the logic drives it), `test_runt_at_select_edge` (a runt of 0.39 ns reaching 1.56 V gives 0.39 ns), `test_late_pulse_at_release_edge` (a pulse 0.46 ns late in a period whose enable was 0 gives one fault, 4.54 ns and a spread of 0.46 ns), `test_late_pulse_in_enabled_period`, `test_shortest_pulse_either_order` (4.5 ns and 4.2 ns in both orders), `test_split_pulse_gives_short_gap` (early and late in the record), `test_missing_pulse_in_enabled_period`, `test_runt_below_middle_in_gated_period`, `test_pulse_short_of_full_swing`, `test_ck_not_low_between_pulses`, `test_undecided_enable_at_clock_edge`, `test_no_ck_pulse`, `test_missing_record`, `test_garbled_record`, `test_record_without_ck`, `test_supply_not_set`, `test_pulses_cut_by_record_ends`, `test_rising_edges_interpolated`, `test_one_rising_edge_is_not_enough`, all in tests/test_clock_gate.py.

## Core settling

The core_settle bench drives every gate of array_core from two bench sources, steps the code from 0 to 255 and back, and writes core_settle.txt with v(outp), v(outn), v(gp0) and v(gn0). The measurement takes v = v(outp) - v(outn). The up step is launched at the 50% point of the one falling edge of v(gp0) and the down step at that of the one falling edge of v(gn0), each found as the clock edges above. The measurement fails when either gate falls other than exactly once, or when the down step does not come after the up step.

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
| comp_offset (signoff/comparator.toml) | `python3 benches/post_deadzone.py --file deadzone.txt` |
| driver | `python3 benches/post_driver.py --waves driver.txt` |
| comp_preamp | `python3 benches/post_comp_preamp.py --op preamp_op.txt --ac preamp_ac.txt --tran preamp_tran.txt` |
| comp_resolve | `python3 benches/post_comp_resolve.py --waves resolve.txt` |
| noise | `python3 benches/post_noise.py --ac noise_ac.txt --totals noise_totals.txt` |
| unit_mismatch | `python3 benches/post_unit_mismatch.py --file unit_cells.txt` |
| clock_gate | `python3 benches/post_clock_gate.py --waves clock_gate.txt` |
| core_settle | `python3 benches/post_core_settle.py --waves core_settle.txt` |

K is the number of the falling edge that launches the first sample of the sine record or the up step, counted from 0 in the deck's own clock, and L = K + 4 launches the down step 40 ns later. The sine script also takes `--offset-ns` to start the record later than the launching edge and `--lsb-mv` (0.78125 by default), and the step script takes `--band-mv` (0.39 by default). The core_settle script takes `--hold-ns`, `--window-ns` and `--band-mv`. The rank script takes its windows as `--straight-ns`, `--swapped-ns` and `--idle-ns`, each as START STOP, with `--decision-ns` and `--units`. The bias script takes `--step-ns`, `--before-ns START STOP`, `--final-ns` and `--least-step-mv`. Every default is the value given above.
