Verso-steer is an 8-bit, 100 MS/s current-steering transmit DAC for SKY130 (sky130A, sky130_fd_pr devices), with a foreground self-calibration that ranks the 63 unary cells on one comparator and reorders them through a thermometer-to-cell map.
The circuits are hand-written SPICE, the controller is synthesisable SystemVerilog, and every analog block runs as transistors in ngspice with the controller co-simulated in Icarus.

## Block diagram

```
 iref ─> bias_gen ─ vbn, vbc ─> array_core (drawn) ─> outp, outn
            │ vtail              │ cala, calb   ^ gp, gn, ga, gb
            v                    v              │
        comparator <─────────────┘          driver_bank (65 latch_driver) <── ck ── clock_buffer <── clk
        (cal_load, preamp, strongarm, rs_latch)  ^ on[64:0], sel_a, sel_b           ^ clk_en
            │ q            ^ comp_clk            │                                 │
            v              │                     │                                 │
 code ─> verso_steer_ctrl ─┴─────────────────────┴─────────────────────────────────┘
```

dac_top (cells/dac_top.spice) holds exactly five blocks: bias_gen, array_core, driver_bank, clock_buffer and comparator. Six MSBs drive 63 unary cells of 4 LSB (31.25 uA each) and two LSBs drive binary cells of 1 and 2 LSB, for 1.992 mA full scale. array_core is the drawn core: 65 NMOS source-plus-cascode stacks, each unit split into two halves placed point-symmetric about the array centre, and one quad of PMOS switches (outP, outN, calA, calB) on each cascode drain. scripts/gen_array_netlists.py writes array_core, driver_bank and dac_top from one set of device sizes, and layout/array_core.tcl draws the core from the kit's device generators (doc/layout.md). Each latch driver captures its bit on the falling clock edge in a master-slave stage and crosses its switch gates low. clock_buffer latches clk_en while clk is low, so the controller can stop ck without cutting a pulse.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this version with an empty HOME and the locked limits beside it, whose lock check passed (`make test`: `signoff run` on signoff/array_core.toml, then on signoff/verso_steer.toml, 8 jobs on 8 cores). A clone of the version before (the same decks, with the rank windows still written out in the measurement), with nothing beside it, also passed with the lock check not applicable, and gave the same figures. array_core is simulated from its extraction (wiring capacitance of the drawn layout) in every bench that holds it: sine, step, rank, unit_mismatch and core_settle. The other blocks are transistor schematics with junction areas and estimated wiring. The model, the calibration logic and the logic's flow are not built, so no figure comes from them.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sfdr, 10.9375 MHz at 100 MS/s, 0 dBFS (dBc) | at least 45 | 55.92 | 55.78 | 55.98 |
| sfdr_typical (dBc) | at least 45, tt | 55.92 | | |
| sfdr_stretch (dBc) | at least 52, tt, stretch | 55.92 | | |
| power, full-scale sine (mW) | at most 11, tt | 4.68 (4.15 analog, 0.53 logic estimate) | 4.43 | 4.96 |
| settle, full-scale step to 0.39 mV (ns) | at most 5, extracted array | 1.430 | 1.657 | 1.295 |
| dead_zone, sigma of the half-width over 50 samples (mV) | at most 3.1, tt | 0.836 | | |
| comparator_noise, .noise estimate (uV rms) | reported | 81.9 | 65.7 | 100.1 |
| rank, cells 0.5% apart in both orders | 1 | 1 | 1 | 1 |
| bias_stability, vbn overshoot on a 10% iref step (%) | at most 10 | 0.0001 | 0.0003 | 0.00001 |
| logic_reset, unknown outputs after reset | 0 | 0 | | |
| inl_calibrated, inl_uncalibrated, model_agreement | model | not built | | |
| logic_bench (against the model's vectors) | 0 | not built | | |
| flow_setup, flow_hold, flow_violations | flow | not built | | |

The sine's SFDR sits on the quantization limit of its 64 codes (55.83 dBc), so the row cannot show the analog part; the residual row below does. The sine runs with chgtol 1e-12, which reads SFDR and the residual about 0.7 dB higher than the default setting at tt; that difference stands in signoff/pending as sine-solver (doc/run_time.md).

The project adds rows of its own for the design review's cases and the blocks' budgets:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| residual, largest bin of the output less the ideal zero-order hold (dBc) | at least 60 | 68.40 | 66.32 | 68.21 |
| residual_rms_lsb (reported) | | 0.042 | 0.062 | 0.039 |
| drain_headroom, lowest switching drain (V) | at least 0.55 | 1.558 | 1.418 | 1.675 |
| driver_crossing, out-switch gate crossing (V) | at most 0.9 | 0.354 | 0.374 | 0.371 |
| clock_gate_pulse, shortest ck pulse or gap (ns) | at least 4 | 4.968 | 4.923 | 4.980 |
| clock_gate_faults, ck periods that differ from the latched clk_en | 0 | 0 | 0 | 0 |
| rank_sink_difference (%) | 0.45 to 0.55 | 0.491 | 0.468 | 0.495 |
| rank_out_drop, selected pair leaving the outputs (units) | 1.98 to 2.02 | 2.004 | 2.004 | 2.000 |
| unit_current_sigma, three fixed-seed samples (%) | at most 2.5, tt | 1.94, 1.79, 1.85 | | |
| comparator_resolve, q after the evaluating edge at 0.1 mV (ns) | at most 30 | 1.77 | 2.00 | 1.54 |
| comparator_decisions, both signs at 0.1 mV | 1 | 1 | 1 | 1 |
| preamp_gain | at least 8 | 10.3 | 12.1 | 8.5 |
| cosim_code, cosim_pair_selects | 90, 1 | 90, 1 | | |
| core_settle, array_core alone into the board load (ns), signoff/array_core.toml | at most 1.5 | 0.832 | 0.862 | 0.815 |

In signoff/array_core.toml the drawn core passes DRC (KLayout and Magic), LVS (593 devices, 329 ports) and extraction (2,207 fF of wiring, 10,483 um2), and the planted layout fault is caught by LVS (doc/layout.md). In signoff/verso_steer.toml the planted clock-gate fault (the enable latch on the wrong clock phase) fails clock_gate_pulse at every corner, with pulses of 0.24 ns to 0.29 ns. Two rows with whole-circuit runs of their own, rank_tie_without_sink and step_edge_delay_sweep, run outside CI with `make records`; doc/recorded_runs.md keeps their results: both met on this version, and an earlier miss of rank_tie_without_sink with its diagnosis. The crossed corners are in doc/crossed_corners.md. Rows not yet built or not yet met are listed in signoff/pending with their reasons; `make test` prints the list before the sign-off runs, and `signoff run` prints each failing item with its pending reason.

## Running it

On a fresh machine of this kind (the tools below installed), two commands do the whole job from a clone:

| Command | What it does |
|---|---|
| `make sine` | installs the Python packages, builds the controller for co-simulation and the layout of array_core, runs the sine bench at tt on the extracted core and prints SFDR, the residual and power |
| `make test` | installs and builds the same and the layout of array_core, runs the Python and Icarus tests, then `signoff run` whole on signoff/array_core.toml and signoff/verso_steer.toml |

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make layout` | draws array_core with Magic into build/gds/array_core.gds |
| `make layout-png` | draws doc/array_core_layout.png from that GDS |
| `make flow` | the controller through the stock OpenROAD flow into build/flow (doc/flow.md) |
| `make records` | the whole-circuit rows kept out of CI for run time, the model on two mismatch samples among them (doc/recorded_runs.md) |
| `make crossed` | the short block benches at the crossed corners of supply, temperature and process (doc/crossed_corners.md) |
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
| Magic | drawing array_core from the kit's device generators |
| signoff | the project's sign-off: it runs the benches at the corners and judges every row, and for array_core runs DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction |
| Python 3 with numpy, scipy, matplotlib, pytest | the model, measurements, plots and tests (installed by pip from requirements.txt) |
| KLayout ($PYTHON_EXE with the klayout module) | the layout picture |

## Run times

Elapsed time of every run in the `.ci/run` of the Results section, from the files that each run left in build/signoff/ (`python3 scripts/run_times.py build/signoff/array_core build/signoff/verso_steer`: a run lasts from its deck or command line to the last file it wrote, and the checks other than spec are taken from report.json). Each ngspice run is single-threaded, and signoff ran 8 at a time on 8 cores, so these times are close to CPU time. The host took 0.9% of the CPU time as steal during the run (/proc/stat), and nothing else ran on the machine.

| Configuration | Bench or check | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|
| array_core | core_settle | 3 | 36 | 101 |
| array_core | drc, lvs, pex, faults | 4 | 12 | 42 |
| verso_steer | rank | 3 | 1344 | 3774 |
| verso_steer | sine | 3 | 1310 | 3798 |
| verso_steer | step | 3 | 250 | 747 |
| verso_steer | deadzone | 50 | 6 | 247 |
| verso_steer | clock_gate | 3 | 36 | 99 |
| verso_steer | driver, comp_resolve, comp_preamp, bias, noise, unit_mismatch | 18 | 14 | 90 |
| verso_steer | logic, logic_pair, logic_smoke | 3 | 13 | 23 |
| verso_steer | faults | 1 | 41 | 41 |
| all | | 91 | 1344 (22.4 min) | 8,962 (149.4 min) |

The runs add up to 149 minutes, under the budget of 170, and the longest is 22 minutes, under 40. The whole `.ci/run` took 28 minutes of wall time on 8 cores; the Python tests before the sign-off took 86 s of it (pytest's own count), and the Icarus tests and builds were not timed. On a machine with 2 cores signoff runs 2 at a time (`JOBS` is the core count), so the sign-off would take about 149 / 2 = 75 minutes plus the tests, within CI's two hours, if each run costs what it cost here. A Newton iteration of the whole circuit cost about 30 ms in this run and about 23 ms in the earlier runs of doc/run_time.md on the same machine, so the figures above carry that spread.

rank and sine dominate. Each holds the 65 latch drivers, the extracted core and the co-simulated logic, about 3,100 BSIM4 devices, and the clock edges and bridges set the time step. doc/run_time.md gives where the time goes and the settings chosen by measurement; one of them, the sine's chgtol, moves the sine's figures by more than their resolution and stands in signoff/pending.

## Documents

| Document | Content |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.md | design failures met while building, with cause and fix |
| doc/comparator.md | comparator topology, sizes and figures |
| doc/logic.md | controller ports, timing and co-simulation |
| doc/measurements.md | definitions of the measured figures and their tests |
| doc/layout.md | floorplan, matching, area and extracted wiring of array_core |
| doc/residual.md | what the sine's residual shows, and the bias kickback behind it |
| doc/run_time.md | where the time of the whole-circuit benches goes, and the solver settings chosen by measurement |
| doc/recorded_runs.md | results of the rows kept out of CI (`make records`) |
| doc/crossed_corners.md | the short benches at the crossed corners, with the run's figures |
| doc/unit_mismatch.md | unit current spread under the kit's mismatch |
| doc/model.md | the behavioural model's equations, its calibration and model benches, and the residual attempts |
| doc/flow.md | the controller's stock flow, its constraints and results |
| doc/datasheet.md | the IP's pins, operating conditions, figures at every corner, INL, power, calibration time and area |
