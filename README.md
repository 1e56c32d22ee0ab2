Verso-steer is an 8-bit, 100 MS/s current-steering transmit DAC for SKY130 (sky130A, sky130_fd_pr devices), with a foreground self-calibration that ranks the 63 unary cells on one comparator and reorders them through a thermometer-to-cell map.
The circuits are hand-written SPICE, the controller is synthesisable SystemVerilog, and every analog block runs as transistors in ngspice with the controller co-simulated in Icarus.

## Block diagram

```
 iref ──> bias_gen ── vbn, vbc ──> source_array ── d[64:0] ──> dac_slices ──> outp, outn (50 ohm and 2 pF each, to vdda)
              │                                                 65 x latch_driver + switch_quad (PMOS)
              └── vtail ──> comparator <── cala, calb ────────────┘
                            cal_load, preamp, strongarm, rs_latch
 clk ──> clock_buffer ── ck ──> dac_slices                          q
   │          ^ clk_en                                              │
   └──> verso_steer_ctrl ── on[64:0], sel_a[62:0], sel_b[62:0] ─────┘
        input register, decoder, cell map, pair sequencer, comp_clk = clk/16
```

dac_top (cells/dac_top.spice) holds exactly the five analog blocks: bias_gen, source_array, dac_slices, clock_buffer and comparator. Six MSBs drive 63 unary cells of 4 LSB (31.25 uA each) and two LSBs drive binary cells of 1 and 2 LSB, for 1.992 mA full scale. Each cell is an NMOS cascode source with four PMOS switches (outP, outN, calA, calB) and a master-slave latch driver that launches on the falling clock edge with a low gate crossing.

## Results

RESULTS_TABLE

Figures marked "schematic" come from the transistor schematics with junction areas and estimated wiring, not from a drawn layout. Nothing is drawn yet, so the settling row, which the specification states on the extracted array, is met on the schematic only. Rows not yet built or not yet met are listed in signoff/pending with their reasons, and `signoff run` prints them.

## Running it

On a fresh machine of this kind (the tools below installed), two commands do the whole job from a clone:

| Command | What it does |
|---|---|
| `make sine` | installs the Python packages, builds the controller for co-simulation, runs the sine bench at tt and prints SFDR and power |
| `make test` | installs and builds the same, runs the Python and Icarus tests, then `signoff run signoff/verso_steer.toml` whole |

`.ci/run` calls `make test`. Its last line is the verdict of signoff: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list.

## Tools

| Tool | Used for |
|---|---|
| ngspice (with d_cosim and vlnggen) | every bench |
| Icarus Verilog | the controller in co-simulation, its tests, the gate-level activity for power |
| Verilator | the bench's code source inside ngspice |
| Yosys | synthesis of the controller to sky130_fd_sc_hd |
| OpenSTA | the controller's power estimate |
| signoff | the project's sign-off; it runs the benches at the corners and judges every row |
| Python 3 with numpy, scipy, matplotlib, pytest | measurements and tests (installed by pip from requirements.txt) |

## Run times

RUN_TIMES

## Documents

| Document | Content |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.md | design failures met while building, with cause and fix |
| doc/comparator.md | comparator topology, sizes and figures |
| doc/logic.md | controller ports, timing and co-simulation |
| doc/measurements.md | definitions of the measured figures and their tests |
| doc/unit_mismatch.md | unit current spread under the kit's mismatch |
