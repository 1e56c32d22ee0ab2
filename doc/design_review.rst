Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic only, with concrete cases worked through headroom, timing, budgets and the logic's sequences. The table keeps each fault that held, its fix in the design and the test or run that now covers it. A second reading of the plan and the specification added case 10. A second round, held after the whole DAC first ran on transistors, read the netlists, benches, logic and one whole CI run against the specification and added cases 11 to 16. A third round, held when every row of the specification had been built, read a clean-clone CI run and worked cases with operating points of single blocks. Its cases carry their number in that round (3.1 and so on). A fourth round read the plan for the drawn blocks, margin and modes before any of it was built. Its cases 4.1, 4.2 and 4.5 are built. Cases 4.3 and 4.4 concern the standby mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 28 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The logic runs inside d_cosim and draws nothing from the bench supplies, so the power row would read the analog part alone while about 1250 flops on the 100 MHz clock add 5 mW to 7 mW.
     - The map and sort registers sit behind a kit clock gate (sky130_fd_sc_hd__dlclkp) that opens only during calibration and pair tests. The power figure adds an OpenSTA estimate on the synthesised netlist with the same run's activity.
     - sine prints power_analog_mw, power_logic_mw and their sum power_mw.
   * - 2
     - high
     - An alter of cell a's delvto in rank replaces the corner's own Vt shift, so cell a would be 16% larger at ss_cold and 13% smaller at ff_hot, and the alter breaks once the array is extracted.
     - A sink of kit devices fed by a bench reference of 0.5% of iref draws from d5, a port net of array_core that keeps its name after extraction. rank measures the difference it made from the cal-line levels and fails outside 0.45% to 0.55%.
     - rank at every corner (rows rank and rank_sink_difference), and rank with the sink removed at tt (row rank_tie_without_sink).
   * - 3
     - medium
     - NMOS switches at ss_cold and 1.71 V would need their gates to cross above 1.36 V to keep the stack saturated, so the drain node would collapse at each transition.
     - PMOS switches driven by a low-crossing driver. Both out switches conduct at the crossing and the drain stays near the output.
     - step prints drain_min_v at every corner (row drain_headroom), and driver prints crossing_v (row driver_crossing).
   * - 4
     - medium
     - A single latch on ck lets on[] leak through half a cycle early or move with the logic's skew, so the output could change at the rising edge.
     - Master-slave capture on the falling ck edge, with half a period of setup and of hold for the logic.
     - step at tt with the logic's output delay at 0.05 ns and 4 ns (row step_edge_delay_sweep on edge_ns).
   * - 5
     - medium
     - Settling "from the clock edge" named no edge and no window, so the figure ranged from 7.5 ns to 17.5 ns and any later feedthrough above 0.39 mV restarted the count.
     - Settling runs from the falling edge that launches the code to the last exit from 0.39 mV within that period, against the mean over the last ns before the fourth following launch.
     - The settling tests in tests/test_measure.py (an RC step after a falling edge with a rising edge present, and a missing clock), and excursion_mv printed by step.
   * - 6
     - medium
     - The driver had no path for its off input, so a selected cell would keep an out switch on beside its cal switch and split its current by the switches' mismatch.
     - sa or sb inside latch_driver forces gp and gn high.
     - rank prints out_drop_units (row rank_out_drop, missed at tt by 0.0005 units and listed as pending) and cal_drop_mv.
   * - 7
     - medium
     - A unit of about 2 um2 meets 2% by the bare Pelgrom coefficient but not with the kit's size factor of 1.2 to 1.6.
     - Each unit is two halves of 2 um by 0.7 um (2.8 um2 in all), sized with the factor included.
     - unit_mismatch, a fixed-seed mismatch run of the array, recorded in doc/unit_mismatch.md.
   * - 8
     - medium
     - Two pair tests in rank would take seven times the sine's simulated time and could break the run limit.
     - rank runs one pair test, which puts the larger cell on calA and then on calB. Every bench's CPU time is measured.
     - The CPU-time table in the README.
   * - 9
     - low
     - A free-running divider lets the kept decision come seven divided cycles after a select that lands late in its count.
     - The divider restarts at each select and swap, and the decision is kept at the eighth comp_clk edge, 128 clk cycles after the select.
     - tests/rtl/tb_divider.sv, selects at all 16 divider phases.
   * - 10
     - medium
     - Only the sources were to be drawn, so the output, cal and gate wiring of the 65 switch quads would never be extracted while settle and sfdr claim extracted figures.
     - The drawn block holds the sources and the switch quads together, with outp, outn, cala, calb and the gate wiring drawn and extracted, and d[64:0] kept as ports for the rank sink.
     - array_core (cells/array_core.spice, drawn by layout/array_core.tcl) holds the 65 source stacks and the 65 switch quads with d[64:0] as ports. signoff/array_core.toml checks its DRC and LVS, and sine, step and rank simulate its extraction through the layout key in signoff/verso_steer.toml. The layout fault tests/faults/array_core_drain_open.patch must fail LVS.
   * - 11
     - high
     - Run time. The first version's runs added up to about 200 CPU minutes, and the plan still adds the extracted core, the model bench, the calibration bench and the flow, past CI's two hours on two cores.
     - Solver settings of the whole-circuit decks chosen by measurement (doc/run_time.md), rank's select 200 ns earlier and deadzone's decision after the second evaluating edge, each with figures unchanged, rank_tie_without_sink and step_edge_delay_sweep moved to `make records` (extra/records.toml, results in doc/recorded_runs.md).
     - The README's run-time table, from the logs of the whole run. With the model bench and the flow the runs add up to 224 minutes in the README's run, over the 170 of the budget, and run-time stands in signoff/pending (doc/run_time.md).
   * - 12
     - high
     - Model agreement at tt is set by quantization, so a wrong model passes sfdr_gap_db.
     - A residual row compares model and transistors, with a planted model fault. The residual matches gain and delay at the carrier and hardly sees a slow settling pole, so a row on the levels half a period after each launch was added to catch the fault (doc/model.md).
     - Rows residual_gap (missed at tt, 9.89 dB, in signoff/pending), model_levels and model_settling at tt in CI. The model fault tests/faults/model_tau_long.patch fails model_settling_mismatch in `make records` (doc/recorded_runs.md).
   * - 13
     - medium
     - A model drawn from sigma alone compares a different array from the transistors'.
     - The model takes the cell currents of the same netlist and sample as its transistor record, from operating points in the same deck.
     - Row model_levels at tt, and model_levels_mismatch and residual_gap_mismatch on samples 1 and 2 in `make records`.
   * - 14
     - medium
     - sfdr sits on the quantization floor at every corner, so it cannot show what the analog part adds or what extraction costs.
     - sine prints the residual, the output less the gain- and delay-matched ideal zero-order hold of its codes (doc/measurements.md). The mechanism is in doc/residual.md.
     - Row residual, at least 60 dBc at every corner, on the extracted core.
   * - 15
     - medium
     - clock_buffer ANDed clk with a clk_en that the logic changes 0.3 ns after the rising edge, so the select edge cut a ck pulse to a 0.39 ns runt.
     - clk_en is latched while clk is low inside clock_buffer.
     - clock_gate at every corner (rows clock_gate_pulse and clock_gate_faults), and the planted fault tests/faults/clock_latch_phase.patch.
   * - 16
     - low
     - A selected pair left the outputs by 1.9795 units at tt, outside 1.98 to 2.02, with 0.64 uA unexplained.
     - The gap was ngspice's device bypass, which leaves device currents stale within the tolerance. The whole-circuit decks run with bypass=0 (doc/design_notes.md).
     - rank at every corner, row rank_out_drop.
   * - 3.1
     - high
     - bias_gen's preamp tail branch ran out of headroom. Its pfet mirror (W 4 um, L 1 um) needed 1.46 V of source-gate voltage at tt, which put the cascode xmirc in triode at every corner and left the tail current set by the supply: 29.5 uA at tt and 26.7 uA at ss_cold, 16% short. preamp_gain still passed, so no row saw it.
     - The mirror is a low-Vt pfet (pfet_01v8_lvt, W 16 um, L 2 um) and the cascode stays, so every device of the branch keeps at least 91 mV above Vdsat at every locked and crossed corner and the tail carries 30.4 uA to 32.0 uA (doc/design_notes.md).
     - comp_preamp prints tail_ua and tail_margin_mv, and the project rows preamp_tail_current (within 5% of 31.25 uA) and preamp_tail_margin (at least 50 mV) hold them at every corner, in signoff/verso_steer.toml and at the crossings of extra/crossed.toml (doc/crossed_corners.md).
   * - 3.2
     - medium
     - The noise bench put ideal current sources on the cal lines, so the reported 81.9 uV left out the two selected cells. With two core cells and bias_gen in their place the input-referred noise from 1 kHz to 1 GHz is about 330 uV at tt, mostly the source halves' 1/f noise, and that is what the calibration's model should take.
     - Two cells of the core (core_slice) with bias_gen sit on the cal lines in the noise bench, the band is stated (1 kHz to 1 GHz), and the bench prints the comparator alone (input_uv) and the total (input_total_uv). The calibration bench feeds the total to the model.
     - noise at every corner (76.1 uV alone, 311.0 uV in all at tt); calibration's three samples with the total, inl_calibrated met (0.277 to 0.294 LSB at tt, `signoff sim`).
   * - 3.3
     - medium
     - Every deck tied vdda and vddd to one supply, so no row saw them apart. The pfet switch gates swing to vddd while their n-well sits at vdda, and at ff_hot with vddd at 1.71 V and vdda at 1.89 V an off cal switch leaks far more than with equal supplies.
     - The decks of driver, deadzone and step and the whole-circuit harness take vdda from the parameter vdda_v. Four corners of extra/crossed.toml set vdda and vddd 0.18 V apart both ways at ff_hot and ss_cold. No row moved, so the design is unchanged and the datasheet states the supplies as independent within 1.71 V to 1.89 V, with the leakage (11.7 nA in the driver bench against 0.93 nA with equal supplies).
     - driver, deadzone and step at the four split corners in `make crossed` (rows driver_crossing, settle, drain_headroom, and cal_switch_leakage reported), recorded in doc/crossed_corners.md.
   * - 3.4
     - low
     - A 0.5% pair is 1.56 mV on the cal lines, within the dead zone of a few percent of dies, so such dies tie the pair. The rank row runs with a nominal comparator and cannot show it.
     - deadzone prints ties_half_percent for each sample, 1 when the half-width exceeds 0.5% of a unit on the nominal cal load. The datasheet states the share that ties (10% of 50 samples at tt) and the pair that 99% of dies rank (2.576 sigma, 2.20 mV or 0.70% of a unit).
     - deadzone's reported row deadzone_pair_ties, the mean over the 50 samples of the dead-zone row, and the tests of ties_pair and pair_signal_mv.
   * - 3.5
     - medium
     - The run-time budget was judged on the sum of elapsed times, which on 8 busy cores counts the wait of 8 ngspice runs and the flow's threads as well as their work. rank held all 65 latch drivers although the clock gate holds 63 of them still during a pair test.
     - The budget is counted in CPU time, user plus system, of the whole `.ci/run` (printed at its end) and of each run (scripts/cpu_sampler.py beside the run), and the wall time is measured once on two cores. rank runs on the comparator path with bench sources holding the idle gates, and the whole-circuit pair test moved to `make records`. The sine and the model's transistor sine run at chgtol 1e-13, within 0.3 dB of a reltol-1e-5 reference at tt and ss_cold (doc/run_time.md).
     - The README's run-time table and the two-core wall time of one `.ci/run`.
   * - 3.6
     - low
     - The planted model fault (tau ten times too long) ran only in `make records`, since its row needed the 25-minute model sine.
     - model_step predicts a full-scale step from 0 to 255 and back, which the model was not fitted on, from the kick and charge runs of the core, and compares its levels 5 ns after each launch with the transistor step of array_core and bias_gen into the board load.
     - Project row model_step (at most 0.5 LSB, tt), and tests/faults/model_tau_long.patch as a fault of signoff/verso_steer.toml against it: 0.0016 LSB without the fault, 6.2 LSB with it (`signoff sim` at tt).
   * - 4.1
     - high
     - The residual at ss_cold was about 66 dBc at CI's solver setting of the time, and ten times the decoupling had gained 7.1 dB, so the plan asked for about four times the 2.1 pF a line of bias_gen, 8,800 um2 of MIM, and expected a floor near 70 dBc that no decoupling removes.
     - The decoupling was sized from measured sweeps (2.1 to 16.8 pF in bias_gen, then 0.70 to 6.95 pF drawn in array_core) at the sine's CI setting, within 0.3 dB of a reltol-1e-5 reference. More than 2.1 pF made the residual worse, because the bias kick cancels part of the drain charge of the switching cells. The core now holds 1.01 pF a line over its source rows, near the fitted optimum of 0.88 pF, and bias_gen holds none. The floor as the decoupling grows is the drain-charge path, 62.7 dBc at tt (doc/residual.md).
     - The sweeps and the fit in doc/residual.md, and the residual row at every corner in CI.
   * - 4.2
     - high
     - With driver_bank extracted, the whole-circuit benches would cost about 36% more per iteration, past the 40-minute limit for one run and the 170-minute budget.
     - The cost was measured one block at a time before driver_bank's layout key: bias_gen and clock_buffer cost nothing measurable and are extracted in the whole-circuit benches. driver_bank added 65% to the sine, 67% to the step and 45% to the model bench, about 40 CPU minutes a CI run, so it is signed off in signoff/driver_bank.toml and the whole-circuit benches simulate its schematic with its extracted wiring on ck and the gate lines. signoff has no setting to drop small couplings. A pending row keeps the measured figures.
     - The README's run-time tables, doc/run_time.md, and the pending row.
   * - 4.5
     - medium
     - In a bank of stepped columns with ck one node, capacitance-only extraction cannot show skew, and a 0.3 mV comparator offset hides in a shared supply strap that no extracted resistance shows.
     - driver_bank's rows are what capacitance extraction changes: the out-switch gate crossing and the ck-to-gate delay of the extracted bank at every corner, read against the schematic's. The comparator's loads and preamp take their supplies from star points (doc/layout.md).
     - bank_crossing and bank_ck_delay in signoff/driver_bank.toml. bank_ck_delay is missed at tt and ss_cold after three attempts (0.618 and 0.878 ns against 0.5 ns) and stands in signoff/pending.
