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
| sfdr, 10.9375 MHz at 100 MS/s, 0 dBFS (dBc) | at least 45 | 55.27 | 55.85 | 55.98 |
| sfdr_typical (dBc) | at least 45, tt | 55.27 | | |
| sfdr_stretch (dBc) | at least 52, tt, stretch | 55.27 | | |
| power, full-scale sine (mW) | at most 11, tt | 4.95 (4.16 analog, 0.79 logic estimate) | | |
| settle, full-scale step to 0.39 mV (ns) | at most 5, extracted array | 1.430 | 1.657 | 1.295 |
| dead_zone, sigma of the half-width over 50 samples (mV) | at most 3.1, tt | 0.848 | | |
| comparator_noise, comparator alone, .noise estimate from 1 kHz to 1 GHz (uV rms) | reported | 76.1 | 60.3 | 92.7 |
| rank, cells 0.5% apart in both orders | 1 | 1 | 1 | 1 |
| bias_stability, vbn overshoot on a 10% iref step (%) | at most 10 | 0.0001 | 0.0003 | 0.00001 |
| logic_reset, unknown outputs after reset | 0 | 0 | | |
| inl_calibrated, mean max \|INL\| of 100 model arrays after calibration, three samples (LSB) | at most 0.5, tt | 0.277, 0.291, 0.294 | | |
| inl_calibrated_stretch (LSB) | at most 0.3, tt, stretch | 0.277, 0.291, 0.294 | | |
| inl_uncalibrated, the same before calibration (LSB) | reported | 0.592, 0.531, 0.626 | | |
| model_agreement, model SFDR against the cut-down transistor sine (dB) | at most 3, tt | 0.55 | | |
| logic_bench, maps that differ from the model's over 200 arrays | 0 | 0 | | |
| flow_setup, worst of ss_100C_1v60 and ff_n40C_1v95 with 5% derate (ns) | at least 0 | 0.355 | | |
| flow_hold (ns) | at least 0 | 0.159 | | |
| flow_violations, routing, antenna and open nets | 0 | 0 | | |

The sine runs at chgtol 1e-13, which reads sfdr_dbc and residual_dbc within 0.19 dB of a run at reltol 1e-5 at tt and within 0.12 dB at ss_cold (doc/run_time.md). Its SFDR sits on the quantization limit of its 64 codes (55.83 dBc), so the row cannot show the analog part, and the residual row below does. The calibration bench feeds the model the noise of the comparator with the two selected cells (309 uV to 315 uV), four times the comparator's own, and the stretch row of 0.3 LSB is met with 0.006 LSB to spare on the third sample.

residual_gap is the one row that is missed: the model's largest residual bin reads 77.29 dBc against 67.53 dBc in the transistors at tt, and four attempts with the mechanisms that the model lacked are in doc/model.md. At tt the transistor SFDR of the cut-down sine and the model's both sit on the quantization floor of the 64 codes, so model_agreement cannot tell a right model from a wrong one, and the residual, level and step rows compare the two instead.

The project adds rows of its own for the design review's cases and the blocks' budgets:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| residual, largest bin of the output less the ideal zero-order hold (dBc) | at least 60 | 67.46 | 68.44 | 68.42 |
| drain_headroom, lowest switching drain (V) | at least 0.55 | 1.558 | 1.421 | 1.675 |
| driver_crossing, out-switch gate crossing (V) | at most 0.9 | 0.354 | 0.374 | 0.371 |
| clock_gate_pulse, shortest ck pulse or gap (ns) | at least 4 | 4.968 | 4.923 | 4.980 |
| clock_gate_faults, ck periods that differ from the latched clk_en | 0 | 0 | 0 | 0 |
| rank_sink_difference (%) | 0.45 to 0.55 | 0.492 | 0.469 | 0.495 |
| rank_out_drop, selected pair leaving the outputs (units) | 1.98 to 2.02 | 2.004 | 2.004 | 1.988 |
| unit_current_sigma, three fixed-seed samples (%) | at most 2.5, tt | 2.13, 1.83, 2.19 | | |
| comparator_resolve, q after the evaluating edge at 0.1 mV (ns) | at most 30 | 3.95 | 4.99 | 3.31 |
| comparator_decisions, both signs at 0.1 mV | 1 | 1 | 1 | 1 |
| preamp_gain | at least 8 | 10.8 | 13.3 | 8.8 |
| preamp_tail_current (uA) | 29.69 to 32.81 | 31.26 | 30.37 | 32.20 |
| preamp_tail_margin, least Vds less Vdsat in the tail branch (mV) | at least 50 | 144 | 195 | 93 |
| deadzone_pair_ties, share of 50 dies that tie a 0.5% pair | reported, tt | 0.04 | | |
| cosim_code, cosim_pair_selects | 90, 1 | 90, 1 | | |
| core_settle, array_core alone into the board load (ns), signoff/array_core.toml | at most 1.5 | 0.832 | 0.862 | 0.815 |
| comparator_offset, the extracted comparator alone with no mismatch (mV), signoff/comparator.toml | -0.3 to 0.3 | 0.016 | 0.016 | 0.016 |
| model_levels, settled levels of the 64 codes, model against transistors (LSB) | at most 0.1, tt | 0.0063 | | |
| model_settling, levels 5 ns after each launch, model against transistors (LSB) | at most 0.5, tt | 0.0067 | | |
| model_step, full-scale step the model was not fitted on, 5 ns after each launch (LSB) | at most 0.5, tt | 0.0016 | | |
| residual_gap, largest residual bin of the model against the transistors' (dB) | at most 3, tt | 9.76, missed | | |

In signoff/array_core.toml the drawn core passes DRC (KLayout and Magic), LVS (593 devices, 329 ports) and extraction (2,207 fF of wiring, 10,483 um2), and its planted layout fault (cell 17's drain track left off its switch quad) is caught by LVS (doc/layout.md). In signoff/comparator.toml the drawn comparator passes DRC, LVS (40 devices, 7 ports) and extraction (370.5 fF of wiring, 11,278 um2), its planted layout fault (one finger of the preamp pair with its drain left unconnected) is caught by LVS, and the short preamp load below fails its offset row with 7.95 mV to 13.14 mV (doc/comparator.md). In signoff/verso_steer.toml four planted faults are caught, each a patch in tests/faults/ applied to a copy:

| Fault | Caught by |
|---|---|
| the clock gate's enable latch on the wrong clock phase | clock_gate_pulse at every corner, pulses of 0.24 ns to 0.29 ns |
| one preamp load drawn 130 um long against 160 um, in the schematic and the layout | inl_calibrated, 0.75 to 0.90 LSB over the three samples |
| ties broken against index order in the sort | logic_bench, 188 maps of 200 differ from the model's |
| the model's settling time constant ten times too long | model_step, 6.23 LSB |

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

The budget is counted in CPU time, user plus system. The last `.ci/run` on a clean clone, pinned to two cores (`taskset -c 0,1 bash .ci/run`, so `JOBS` and the flow's threads were 2), took 63.4 minutes of wall time and ended by printing the CPU time of every process it waited for: 120.8 minutes of user time and 1.1 minutes of system time, 121.9 minutes in all against the budget of 170. The table gives each bench's CPU time in that run, read by scripts/cpu_sampler.py, which ran beside it on a third core and sampled the user and system time of every process of the clone from /proc five times a second (`python3 scripts/run_times.py --cpu TABLE`). It accounts for 119.7 of the 121.9 minutes; processes shorter than its interval and the last fifth of a second of each process are missed.

| Configuration | Bench or check | Runs | Longest run, CPU (s) | All runs, CPU (s) |
|---|---|---|---|---|
| verso_steer | sine | 3 | 960 | 2,785 |
| verso_steer | flow | 1 | 1,486 | 1,486 |
| verso_steer | model | 1 | 1,043 | 1,043 |
| verso_steer | rank | 3 | 214 | 610 |
| verso_steer | step | 3 | 141 | 402 |
| verso_steer | deadzone | 50 | 6 | 203 |
| verso_steer | model_step | 1 | 108 | 108 |
| verso_steer | clock_gate | 3 | 19 | 50 |
| verso_steer | logic, logic_pair, logic_smoke | 3 | 44 | 52 |
| verso_steer | calibration, driver, comp_resolve, comp_preamp, unit_mismatch, noise, bias | 21 | 6 | 64 |
| verso_steer | faults (four planted faults) | 1 | 175 | 175 |
| array_core | core_settle | 3 | 19 | 52 |
| comparator | comp_offset | 3 | 3 | 8 |
| all three | drc, faults of the drawn blocks, and the cell netlists | 7 | 12 | 42 |
| | set-up: pip, netlists, logic, layouts, pytest and Icarus tests | 1 | 97 | 97 |
| all | | | 1,486 (24.8 min) | 7,180 (119.7 min) |

The longest run is the flow at 24.8 CPU minutes, under the limit of 40. The first `.ci/run` of this version on two cores, which failed on one row that its fix then mended (doc/design_notes.md), took 62.2 minutes of wall time and 116.9 CPU minutes in the sampler's count. The sine is a third of the work: each run holds the 65 latch drivers, the extracted core and comparator and the co-simulated logic, about 3,100 BSIM4 devices, at a charge tolerance chosen against a reltol-1e-5 reference (doc/run_time.md). rank runs on the comparator path (744 devices) at a third of the whole circuit's CPU time for the same figures, and the whole-circuit pair test is in `make records`. doc/run_time.md gives where the time goes and the settings chosen by measurement.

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
