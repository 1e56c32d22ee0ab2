Verso-steer is an 8-bit, 100 MS/s current-steering transmit DAC for SKY130 (sky130A, sky130_fd_pr devices), with a foreground self-calibration that ranks the 63 unary cells on one comparator and reorders them through a thermometer-to-cell map.
The circuits are hand-written SPICE, the controller is synthesisable SystemVerilog, and every analog block runs as transistors in ngspice with the controller co-simulated in Icarus.

## Block diagram

```
 iref ─> bias_gen ─ vbn, vbc ─> array_core ─> outp, outn
            │ vtail              │ cala, calb   ^ gp, gn, ga, gb
            v                    v              │
       comparator <──────────────┘          driver_bank (65 latch drivers) <── ck ── clock_buffer <── clk
    (cal loads, preamp, StrongARM, RS latch)     ^ on[64:0], sel_a, sel_b              ^ clk_en
            │ q            ^ comp_clk            │                                    │
            v              │                     │                                    │
 code ─> verso_steer_ctrl ─┴─────────────────────┴────────────────────────────────────┘
```

Every analog block is drawn by a short Magic script of its own from the kit's device generators and signed off alone by its own configuration in signoff/ (doc/layout.md, doc/drawn_blocks.png).

dac_top (cells/dac_top.spice) holds exactly five blocks: bias_gen, array_core, driver_bank, clock_buffer and comparator. Six MSBs drive 63 unary cells of 4 LSB (31.25 uA each) and two LSBs drive binary cells of 1 and 2 LSB, for 1.992 mA full scale. array_core is the drawn core: 65 NMOS source-plus-cascode stacks, each unit split into two halves placed point-symmetric about the array centre, and one quad of PMOS switches (outP, outN, calA, calB) on each cascode drain. The core also holds the MIM decoupling of vbn and vbc over its source rows. scripts/gen_array_netlists.py writes array_core, driver_bank, dac_top and the rank bench's comparator path from one set of device sizes, and layout/array_core.tcl draws the core (doc/layout.md). The comparator is one flat leaf (cal loads, preamp, StrongARM and RS latch), drawn by layout/comparator.tcl with its matched parts in common centroid and mirrored about one axis (doc/comparator.md). Each latch driver captures its bit on the falling clock edge in a master-slave stage and crosses its switch gates low. driver_bank is a flat leaf of the 65 drivers, which the generator expands from cells/latch_driver.spice, drawn at the core's 3 um pitch so that its gate lines meet the core's ports straight. clock_buffer latches clk_en while clk is low, so the controller can stop ck without cutting a pulse.

## Results

Every figure below comes from the last `.ci/run` of this version, on a clean clone with an empty HOME and the locked limits beside it, pinned to two cores (`taskset -c 0,1`, so signoff ran two jobs and the flow two threads), whose lock check passed (`make test`: `signoff run` on the configuration of every drawn block and on signoff/verso_steer.toml). All five analog blocks are simulated from their extractions (wiring capacitance of the drawn layouts) in every bench that holds them, and only the routes between the blocks are estimated. The block benches of a single driver or cell (driver, clock_gate, noise) hold latch_driver and core_slice, schematics of one driver and one cell with the same sizes, and estimated wiring. signoff labels every row of signoff/verso_steer.toml "on the schematic", although its benches hold the extractions. The INL rows come from the model (verso/model.py) at the unit sigma, dead zone and noise that the calibration bench simulates at each of three fixed-seed mismatch samples, and the model rows compare the model with a transistor sine of the cut-down circuit (doc/model.md). The logic rows come from Icarus, and the flow rows from the stock OpenROAD flow. doc/datasheet.md gathers the figures with power, calibration time and area.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sfdr, 10.9375 MHz at 100 MS/s, 0 dBFS (dBc) | at least 45 | 55.85 | 55.66 | 55.92 |
| sfdr_typical (dBc) | at least 45, tt | 55.85 | | |
| sfdr_stretch (dBc) | at least 52, tt, stretch | 55.85 | | |
| power, full-scale sine (mW) | at most 11, tt | 5.21 (4.41 analog, 0.79 logic estimate) | | |
| settle, full-scale step to 0.39 mV (ns) | at most 5, every block extracted | 1.888 | 2.219 | 1.642 |
| dead_zone, sigma of the half-width over 50 samples (mV) | at most 3.1, tt | 0.845 | | |
| comparator_noise, comparator alone, .noise estimate from 1 kHz to 1 GHz (uV rms) | reported | 76.1 | 60.3 | 92.7 |
| rank, cells 0.5% apart in both orders | 1 | 1 | 1 | 1 |
| bias_stability, vbn overshoot on a 10% iref step (%) | at most 10 | 1.0e-7 | 8.7e-7 | 0 |
| logic_reset, unknown outputs after reset | 0 | 0 | | |
| inl_calibrated, mean max \|INL\| of 100 model arrays after calibration, three samples (LSB) | at most 0.5, tt | 0.282, 0.254, 0.309 | | |
| inl_calibrated_stretch (LSB) | at most 0.3, tt, stretch | 0.282, 0.254, 0.309, missed on the third | | |
| inl_uncalibrated, the same before calibration (LSB) | reported | 0.604, 0.556, 0.675 | | |
| model_agreement, model SFDR against the cut-down transistor sine (dB) | at most 3, tt | 0.04 | | |
| logic_bench, maps that differ from the model's over 200 arrays | 0 | 0 | | |
| flow_setup, worst of ss_100C_1v60 and ff_n40C_1v95 with 5% derate (ns) | at least 0 | 0.355 | | |
| flow_hold (ns) | at least 0 | 0.159 | | |
| flow_violations, routing, antenna and open nets | 0 | 0 | | |

The sine runs at chgtol 1e-13, which reads sfdr_dbc and residual_dbc within 0.19 dB of a run at reltol 1e-5 at tt and within 0.12 dB at ss_cold (doc/run_time.md). Its SFDR sits on the quantization limit of its 64 codes (55.83 dBc), so the row cannot show the analog part, and the residual row below does. The bias decoupling was sized from a residual sweep with driver_bank's schematic (doc/residual.md), and the extracted bank then took the residual down to 60.62 dBc at ss_cold, a second harmonic 0.62 dB above the row. The calibration bench feeds the model the noise of the comparator with the two selected cells (270 uV to 356 uV over the corners). The stretch row of 0.3 LSB is met on the first two samples and missed on the third (0.309 LSB). The added MIM instances of array_core change the order of the mismatch draws, so the three samples are not the dies of the last release, and the third has the largest unit sigma (2.39%). signoff reports a stretch row as a note, which the CI log prints, and it refuses a pending row under which nothing fails, so this miss is not in signoff/pending.

Two rows are missed and stand in signoff/pending. residual_gap: the model's largest residual bin reads 73.16 dBc against 68.33 dBc on the cut-down transistor sine at tt, with the decoupling at the point where the bias kick cancels most of the drain charge, so wiring that the model does not take moves the transistors' figure (doc/model.md). bank_ck_delay: the extracted driver_bank misses 0.5 ns at tt and ss_cold after three attempts (doc/layout.md).

The project adds rows of its own for the design review's cases and the blocks' budgets:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| residual, largest bin of the output less the ideal zero-order hold (dBc) | at least 60 | 67.67 (bin 21) | 60.62 (bin 14) | 67.87 (bin 21) |
| drain_headroom, lowest switching drain (V) | at least 0.55 | 1.563 | 1.371 | 1.681 |
| driver_crossing, out-switch gate crossing (V) | at most 0.9 | 0.352 | 0.333 | 0.385 |
| clock_gate_pulse, shortest ck pulse or gap of the extracted clock_buffer (ns), signoff/clock_buffer.toml | at least 4 | 4.971 | 4.869 | 4.985 |
| clock_gate_faults, ck periods that differ from the latched clk_en, signoff/clock_buffer.toml | 0 | 0 | 0 | 0 |
| rank_sink_difference (%) | 0.45 to 0.55 | 0.492 | 0.469 | 0.495 |
| rank_out_drop, selected pair leaving the outputs (units) | 1.98 to 2.02 | 2.004 | 2.004 | 2.000 |
| unit_current_sigma, three fixed-seed samples (%) | at most 2.5, tt | 2.14, 1.95, 2.39 | | |
| comparator_resolve, q after the evaluating edge at 0.1 mV (ns) | at most 30 | 3.95 | 4.99 | 3.31 |
| comparator_decisions, both signs at 0.1 mV | 1 | 1 | 1 | 1 |
| preamp_gain | at least 8 | 10.8 | 13.3 | 8.8 |
| preamp_tail_current (uA) | 29.69 to 32.81 | 31.26 | 30.37 | 32.20 |
| preamp_tail_margin, least Vds less Vdsat in the tail branch (mV) | at least 50 | 144 | 195 | 93 |
| deadzone_pair_ties, share of 50 dies that tie a 0.5% pair | reported, tt | 0.04 | | |
| cosim_code, cosim_pair_selects | 90, 1 | 90, 1 | | |
| core_settle, array_core alone into the board load (ns), signoff/array_core.toml | at most 1.5 | 0.836 | 0.866 | 0.819 |
| comparator_offset, the extracted comparator alone with no mismatch (mV), signoff/comparator.toml | -0.3 to 0.3 | 0.016 | 0.016 | 0.016 |
| bias_stability on the extracted bias_gen alone (%), signoff/bias_gen.toml | at most 10 | 1.0e-7 | 8.7e-7 | 0 |
| bias_tail_current, a preamp tail copy on the extracted bias_gen alone (uA), signoff/bias_gen.toml | 29.69 to 32.81 | 31.26 | 30.38 | 32.04 |
| bank_crossing, highest out-switch gate crossing of the extracted driver_bank (V), signoff/driver_bank.toml | at most 0.9 | 0.376 | 0.424 | 0.372 |
| bank_ck_delay, falling ck to out-switch gate of the extracted driver_bank (ns), signoff/driver_bank.toml | at most 0.5 | 0.618, missed | 0.878, missed | 0.465 |
| model_levels, settled levels of the 64 codes, model against transistors (LSB) | at most 0.1, tt | 0.0234 | | |
| model_settling, levels 5 ns after each launch, model against transistors (LSB) | at most 0.5, tt | 0.0406 | | |
| model_step, full-scale step the model was not fitted on, 5 ns after each launch (LSB) | at most 0.5, tt | 0.0019 | | |
| residual_gap, largest residual bin of the model against the transistors' (dB) | at most 3, tt | 4.83, missed | | |

Every drawn block passes DRC (KLayout and Magic), LVS and extraction in its own configuration, and a planted layout fault in each is caught by LVS: cell 17's drain track left off its switch quad (array_core), one finger of the preamp pair with its drain left unconnected (comparator), the iref end of the vbc filter resistor left open (bias_gen), the gate stage's enable input cut from the latch (clock_buffer) and column 40's gn line stopped short of its landings (driver_bank), doc/layout.md. In signoff/comparator.toml the short preamp load below also fails the offset row with 7.95 mV to 13.14 mV (doc/comparator.md). Planted faults that a row must catch, each a patch in tests/faults/ applied to a copy:

| Fault | Caught by |
|---|---|
| the clock gate's enable latch on the wrong clock phase, in the schematic and the layout alike (signoff/clock_buffer.toml) | clock_gate_pulse on the extraction at every corner, pulses of 0.09 ns to 0.28 ns |
| one preamp load drawn 130 um long against 160 um, in the schematic and the layout | inl_calibrated, 0.80 to 0.95 LSB over the three samples |
| ties broken against index order in the sort | logic_bench, 188 maps of 200 differ from the model's |
| the model's settling time constant ten times too long | model_step, 6.22 LSB |

Whole-circuit rows with runs of their own, the pair test on the whole circuit (rank_whole, rank_whole_sink_difference and rank_tie_without_sink), step_edge_delay_sweep and the model on two mismatch samples, run with `make records`, and doc/recorded_runs.md keeps their results, misses too. The crossed corners, and the split supplies, are in doc/crossed_corners.md. Rows not yet met are listed in signoff/pending with their reasons. `make test` prints the list before the sign-off runs, and `signoff run` prints each failing item with its pending reason.

## Running it

On a fresh machine of this kind (the tools below installed), two commands do the whole job from a clone:

| Command | What it does |
|---|---|
| `make sine` | installs the Python packages, builds the controller for co-simulation and the layouts of the five analog blocks, runs the sine bench at tt and prints SFDR, the residual and power |
| `make test` | installs and builds the same, runs the Python and Icarus tests, then `signoff run` whole on the configuration of every drawn block (signoff/array_core.toml, comparator.toml, bias_gen.toml, clock_buffer.toml, driver_bank.toml) and on signoff/verso_steer.toml |

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make layout` | draws array_core, the comparator, bias_gen, clock_buffer and driver_bank with Magic into build/gds/ |
| `make layout-png` | draws doc/array_core_layout.png, doc/comparator_layout.png and doc/drawn_blocks.png (every block side by side) from those GDS files |
| `make flow` | the controller through the stock OpenROAD flow into build/flow (doc/flow.md) |
| `make records` | the whole-circuit rows kept out of CI for run time, the model on two mismatch samples and the planted model fault among them (doc/recorded_runs.md) |
| `make crossed` | the short block benches at the crossed corners of supply, temperature and process, and driver, deadzone and step with vdda and vddd apart (doc/crossed_corners.md) |
| `make cal-vectors` | rewrites the logic bench's vectors from the model into tests/cases/cal_vectors.txt |
| `python3 scripts/plot_datasheet.py` | the datasheet's plots from a signoff run's outputs |

`.ci/run` calls `make test`, which prints the open items of signoff/pending first. The last line of each configuration's run is the verdict of signoff: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list.

## Tools

| Tool | Used for |
|---|---|
| ngspice (with d_cosim and vlnggen) | every bench |
| Icarus Verilog | the controller in co-simulation, its tests, the gate-level activity for power |
| Verilator | the bench's code source inside ngspice |
| Yosys | synthesis of the controller to sky130_fd_sc_hd |
| OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME) | the controller's stock flow for sky130hd, placed, routed and timed at the slow and fast corners |
| OpenSTA | the controller's power estimate |
| Magic | drawing the analog blocks from the kit's device generators |
| signoff | the project's sign-off: it runs the benches at the corners and judges every row, and for every drawn block runs DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction. Only its last line SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy, matplotlib, pytest | the model, measurements, plots and tests (installed by pip from requirements.txt) |
| KLayout ($PYTHON_EXE with the klayout module) | the layout picture |

## Run times

The budget is counted in CPU time, user plus system. The last `.ci/run` on a clean clone of this version, with the locked limits beside it and pinned to two cores (`taskset -c 0,1 bash .ci/run`, so `JOBS` and the flow's threads were 2), took 68.6 minutes of wall time and ended by printing the CPU time of every process it waited for: 128.4 minutes of user time and 1.6 minutes of system time, 130.0 minutes in all against the budget of 170. The table gives each bench's CPU time in that run, read by scripts/cpu_sampler.py, which ran beside it on a third core and sampled the user and system time of every process of the clone from /proc five times a second (`python3 scripts/run_times.py --cpu TABLE`). It accounts for 127.4 of the 130.0 minutes; processes shorter than its interval and the last fifth of a second of each process are missed. The run before it, of the same circuits with no lock beside it, took 144.0 CPU minutes (`times`) and 76.0 minutes of wall time, so the machine's load moves these figures by about a tenth.

| Configuration | Bench or check | Runs | Longest run, CPU (s) | All runs, CPU (s) |
|---|---|---|---|---|
| verso_steer | sine | 3 | 1,165 | 3,471 |
| verso_steer | flow | 1 | 1,075 | 1,075 |
| verso_steer | model | 1 | 1,059 | 1,059 |
| verso_steer | step | 3 | 187 | 519 |
| driver_bank | driver_bank | 3 | 159 | 427 |
| verso_steer | rank | 3 | 144 | 393 |
| verso_steer | deadzone | 50 | 4 | 164 |
| verso_steer | model_step | 1 | 43 | 43 |
| verso_steer | logic, logic_pair, logic_smoke | 3 | 21 | 27 |
| verso_steer | calibration, driver, comp_resolve, comp_preamp, unit_mismatch, noise, bias | 21 | 6 | 57 |
| verso_steer | faults (three planted faults) | 1 | 92 | 92 |
| clock_buffer | clock_gate | 3 | 15 | 44 |
| array_core | core_settle | 3 | 10 | 28 |
| comparator | comp_offset | 3 | 3 | 8 |
| bias_gen | bias, bias_tail | 6 | 0.5 | 1 |
| all five drawn blocks | drc, faults and the cell netlists | 15 | 50 | 144 |
| verso_steer | cells: the extractions for the whole-circuit benches | 1 | 15 | 15 |
| | set-up: pip, netlists, logic, layouts, pytest and Icarus tests | 1 | 77 | 77 |
| all | | | 1,165 (19.4 min) | 7,645 (127.4 min) |

The longest run is a sine at 19.4 CPU minutes, under the limit of 40. Each sine holds every drawn block as extracted, about 3,100 BSIM4 devices with some 20,000 wiring capacitors, and the co-simulated logic, at a charge tolerance chosen against a reltol-1e-5 reference (doc/run_time.md). rank runs on the comparator path (744 devices), and the whole-circuit pair test is in `make records`. doc/run_time.md gives where the time goes and the settings chosen by measurement.

### Cost of each extraction

Each drawn block got its layout key in signoff/verso_steer.toml only after its cost was measured: `signoff sim signoff/verso_steer.toml BENCH --corner tt` in clones that differed only in their [[cell]] entries, CPU time from `/usr/bin/time` with extraction included, one core each on a busy machine except the last row (doc/run_time.md). The first four rows hold driver_bank's second layout, the last its third.

| Extracted blocks | sine CPU (s) | step CPU (s) | model CPU (s) | rank CPU (s) |
|---|---|---|---|---|
| array_core, comparator | 918 | 120 | 919 | 195 |
| and bias_gen | 851 | not run | not run | not run |
| and clock_buffer | 809 | 120 | 1,032 | 214 |
| and driver_bank | 1,419 | 200 | 1,501 | holds no driver_bank |
| and driver_bank, third layout | 1,336 | not run at tt (232 at ss_cold) | 1,488 | holds no driver_bank |

The same runs read:

| Extracted blocks | sine residual_dbc (bin) | sine sfdr_dbc | step settle_ns | model residual_transistor_dbc, residual_gap_db | rank sink_diff_pct |
|---|---|---|---|---|---|
| array_core, comparator | 74.70 (14) | 55.87 | 1.349 | 73.14, 0.07 | 0.4920 |
| and bias_gen | 75.77 (14) | 55.97 | not run | not run | not run |
| and clock_buffer | 75.18 (14) | 55.75 | 1.480 | 76.83, 3.67 | 0.4920 |
| and driver_bank | 61.05 (21) | 55.82 | 1.972 | 60.89, 12.27 | holds no driver_bank |
| and driver_bank, third layout | 67.67 (21) | 55.85 | not run at tt (2.219 at ss_cold) | 68.33, 4.83 | holds no driver_bank |

bias_gen and clock_buffer cost nothing measurable. driver_bank costs 65% more in the sine, 67% in the step and 45% in the model bench. Before its key went in, a whole `.ci/run` pinned to two cores took 66.2 minutes of wall time and 117.6 CPU minutes, and the key was projected to add about 32 CPU minutes, inside the budget, so it went in. The extracted bank lowers the residual from 75.18, 67.78 and 77.46 dBc at tt, ss_cold and ff_hot in that CI run to the figures of the Results table (doc/residual.md).

## Documents

| Document | Content |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.md | design failures met while building, with cause and fix |
| doc/comparator.md | comparator topology, sizes, figures on the schematic and the extraction |
| doc/logic.md | controller ports, timing and co-simulation |
| doc/measurements.md | definitions of the measured figures and their tests |
| doc/layout.md | floorplan, matching, area and extracted wiring of every drawn block |
| doc/residual.md | what the sine's residual shows, the two mechanisms behind it and the decoupling sweep that sized the bias decoupling |
| doc/run_time.md | where the time of the whole-circuit benches goes, and the solver settings chosen by measurement |
| doc/recorded_runs.md | results of the rows kept out of CI (`make records`) |
| doc/crossed_corners.md | the short benches at the crossed corners, with the run's figures |
| doc/unit_mismatch.md | unit current spread under the kit's mismatch |
| doc/model.md | the behavioural model's equations, its calibration and model benches, and the residual attempts |
| doc/flow.md | the controller's stock flow, its constraints and results |
| doc/datasheet.md | the IP's pins, operating conditions, figures at every corner, INL, power, calibration time and area |
