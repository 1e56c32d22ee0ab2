# Logic flow

verso_steer_ctrl goes through the kit's stock OpenROAD flow (ORFS, sky130hd) from one script, scripts/flow/run_flow.py, which the flow bench of signoff/verso_steer.toml runs and `make flow` runs by hand. The script starts afresh in build/flow, runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with NUM_CORES from the environment or the machine's core count and TMPDIR=/tmp, and reads the flow's own reports. It fails on a failed flow and on a missing or garbled report, corner or line.

## Set-up

| Setting | Value | Reason |
|---|---|---|
| front end | slang, SYNTH_ARGS = -noabc | the RTL is SystemVerilog with packages |
| clock | clk, 10 ns, uncertainty 0.2 ns setup and 0.05 ns hold | 100 MS/s |
| derate | 5%, early 0.95 and late 1.05 | the specification's check |
| corners | CORNERS = slow fast: ss_100C_1v60 and ff_n40C_1v95 | the Liberty corners that signoff uses for sky130hd |
| hold margin | HOLD_SLACK_MARGIN = 0.1 ns | the flow repairs one corner at a time |
| floorplan | CORE_UTILIZATION = 40 | room for the repair buffers and the wide read multiplexers |
| placement | CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2, CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 | pin access around the wide read multiplexers, which cut detailed routing by a fifth |
| tester and code inputs | launched at the falling clk edge, 0.3 ns to 1.0 ns | as the benches drive them |
| q | 2 ns from the port to the input register, no hold check | q is kept three cycles after the deciding comp_clk edge |
| on[], sel_a, sel_b | 0 ns before and after the falling edge | the latch drivers capture there, half a period after the launch |
| clk_en | 0.3 ns before to 0.1 ns after the rising edge | the clock_buffer latch closes there |
| comp_clk | 5 ns | a late edge eats into the 30 ns before q is read |
| status outputs | 2 ns | the tester samples at the next rising edge |
| loads | 20 fF on every output, inputs from buf_2 | a latch driver's input or the comparator's clock, with its wire |

flow/closure_report.tcl runs at the end of the finish stage on the routed design and writes setup and hold slack for each corner, the nets left unrouted and the floating inputs to 6_finish_closure.rpt. The script takes the routing and antenna violations from 5_2_route.json and the areas and cell count from 6_report.json. `violations` is the sum of detailed-routing DRC errors, antenna nets, unrouted nets and floating inputs.

## Results

| Run | RTL | Setup slow / fast (ns) | Hold slow / fast (ns) | Violations | Cells | Core area (um2) | Cell area (um2) | Time |
|---|---|---|---|---|---|---|---|---|
| `run_flow.py`, NUM_CORES=3 | pair sequencer only, before the calibration | 1.328 / 1.810 | 0.635 / 0.159 | 0 | 1,152 | 22,847 | 13,035 | 513 s |
| `run_flow.py`, NUM_CORES=3 | calibration, map written in the cycle of its read | 0.127 / 1.740 | 0.651 / 0.143 | 0 | 5,892 | 172,115 | 84,313 | 2,012 s |
| `run_flow.py`, NUM_CORES=3 | map written one edge after its read, no placement padding | 0.218 / 1.767 | 0.641 / 0.162 | 0 | 5,757 | 174,013 | 82,754 | 1,592 s |
| `run_flow.py`, NUM_CORES=3 | this version, with the placement padding | 0.355 / 1.763 | 0.635 / 0.159 | 0 | 5,837 | 174,013 | 83,496 | 1,220 s |
| flow bench of the README's `.ci/run`, 8 threads beside 8 ngspice runs | this version | 0.355 / 1.763 | 0.635 / 0.159 | 0 | 5,837 | 174,013 | 83,496 | 1,236 s |

All four ran on this 8-core machine beside other jobs. In the second run the repair step worked on 810 failing endpoints at the slow corner, and the critical path ran from the range bound high through the middle-position adder, the list's 63-way read multiplexer and the map's write decoder into pos[]. Writing the map one cycle after its read (doc/logic.md) cut the global route's repair from 253 s to 20 s and the global route from 8.5 minutes to 4.7.

Detailed routing takes most of the time. Without padding it took 17.5 minutes, mostly in its first iterations, which started from about 3,200 violations around the wide read multiplexers of the list, the copy and the map. With two sites of padding in global placement and one in detailed placement the first iteration leaves 2,325 violations, the route is clean after eight iterations, and it took 13.7 minutes, with 2.5 minutes of global route. Each of the first iterations costs about two minutes on three threads whatever its violation count, so the rest is the size of the design. A lower placement density (PLACE_DENSITY 0.35) was tried on the second RTL and made the global route slower (18 minutes), so it was dropped.

The routed cell count leaves out the tap cells. It holds 1,168 cells more than synthesis gives (4,589, doc/logic.md), the repair buffers and the clock tree.
