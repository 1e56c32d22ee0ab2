# Controller logic

verso_steer_ctrl (rtl/verso_steer_ctrl.sv) holds the input register, the code decoder, the thermometer-to-cell map, the pair-comparison sequencer and the calibration, a quick-sort of the 63 unary cells followed by 1F1D into the map. Everything runs on the rising edge of the bench clock clk, and every output comes straight from a flop, so the outputs move only just after a rising edge. The latch drivers capture on[] at the following falling edge, which gives the logic half a period (5 ns) of setup and of hold.

The test pins and the calibration share the pair sequencer. The tie rule of both is `pair_rank(first, second)` in the package verso_steer_pkg, which also holds the cell count and the depth of the sort's range stack.

## Ports

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | in | bench clock, 100 MHz |
| rst_n | 1 | in | asynchronous reset, low active |
| code | 8 | in | DAC code, registered at every rising edge |
| cal_start | 1 | in | a rise, sampled on clk, starts a calibration |
| test_go | 1 | in | a rise, sampled on clk, starts one pair comparison |
| test_a, test_b | 6 | in | the pair to compare, cells 0 to 62 |
| q | 1 | in | comparator RS latch output, high when the calA cell carries more current |
| on | 65 | out | on[62:0] unary cells, on[63] the 1-LSB cell (code[0]), on[64] the 2-LSB cell (code[1]) |
| sel_a, sel_b | 63 | out | one-hot selects of the cells on calA and calB |
| clk_en | 1 | out | low while a pair test or a calibration runs, so the array is quiet |
| comp_clk | 1 | out | clk/16 for the comparator during a comparison, low otherwise |
| cal_busy | 1 | out | high while a pair test or a calibration runs |
| test_done | 1 | out | high from the end of a pair test until the next start |
| test_first, test_second | 1 | out | q with test_a on calA, and q after the swap |

All outputs are known from the first nanosecond of reset, with on, sel_a, sel_b, comp_clk, cal_busy and the test results low and clk_en high.

## Mission mode

A code sampled at rising edge k is decoded at edge k + 1. Unary cell c is on when pos[c] < code[7:2], and the two binary bits pass through the same two flops, so all 65 bits change together just after edge k + 1. The latch drivers launch them into the analog output at the falling edge after that.

The map pos[] resets to pos[c] = c, so the decoder is a plain thermometer decoder until a calibration writes the map.

Only the input register with its two edge-detect flops, the free-running divider, comp_clk and on[] are clocked at every edge (99 flops). All other registers, the map, the sort, the selects and the sequencer's state among them, run on a kit clock gate (sky130_fd_sc_hd__dlclkp_1). Its enable is high only before the edges at which those registers change: a start of a pair test or of a calibration, the swap and the release of a pair, and every step of the sort except the wait for the comparator. It stays closed in mission mode, and during a comparison it opens for three edges of 265. The closed gate also keeps Icarus fast, because a clocked block whose clock stands still costs it nothing.

## Pair comparison

The edges below are rising clk edges, counted from the select edge S. test_go is sampled by the input register at S - 1, and a sampled rise starts a comparison at S if cal_busy is low. A rise of test_go or of cal_start during a comparison is ignored.

| Edge | Action |
|---|---|
| S | sel_a[test_a] and sel_b[test_b] set, clk_en low, cal_busy high, test_done, test_first and test_second cleared, divider restarted |
| S + 16k, k = 1 to 8 | comp_clk rises and stays high for 8 cycles |
| S + 128 | the eighth comp_clk rising edge, whose decision is kept |
| S + 131 | the input register samples q |
| S + 132 | test_first takes q, the selects swap (test_b on calA, test_a on calB), the divider restarts |
| S + 260 | the eighth comp_clk rising edge after the swap |
| S + 263 | the input register samples q |
| S + 264 | test_second takes q, selects released, clk_en high, cal_busy low, test_done high |

The comparator evaluates on the rising comp_clk edge and its RS latch holds q. The output delay of the logic and the comparator's own decision together must stay under 30 ns so that q is settled at the sample edge. A comparison takes 265 clk cycles (2.65 us) from the edge that samples test_go to test_done. Cell 63 does not exist, so a test_a or test_b of 63 selects nothing, and test_a = test_b puts one cell on both lines.

The pair rule is: first and second decisions (1, 0) rank test_a above test_b, (0, 1) below, and (1, 1) or (0, 0) are a tie.

## Calibration

A rise of cal_start is sampled by the input register like test_go, and starts a calibration at the next edge C if cal_busy is low. cal_busy goes high and clk_en low at C, and both stay so until the new map is written, so the array is quiet throughout. While cal_busy is high the test pins are ignored: a test_go rise starts nothing, and neither does a test_go that is still high when the calibration ends. A second cal_start rise is ignored too. If rises of cal_start and test_go are sampled at the same edge, the calibration starts and the test does not. The calibration leaves test_done, test_first and test_second as they were.

Every calibration sorts from the list of cells 0 to 62 in index order, so a second cal_start redoes the whole sort and rewrites the map, whatever map it replaces.

| Step | Edges | Action |
|---|---|---|
| fill | C + 1 to C + 63 | list[k] = k |
| setup | 1 | the pivot is the cell at the middle position (low + high) / 2 of the range [low, high] |
| compare | 265 for each other entry of the range, 1 at the pivot | each entry in list order is compared with the pivot as one pair: its cell on calA and the pivot's on calB, then swapped, with the timing of a pair test, and pair_rank gives below, tie or above |
| copy back | 1 for each tied or greater entry | the tied entries, then the greater ones, go back into the list behind the lesser ones |
| next | 1 | the next range is chosen, or one is taken from the stack |
| map | 63 | 1F1D: thermometer position k takes list entry k / 2 for even k and 62 - (k - 1) / 2 for odd k, so pos[list[entry]] = k, each written one edge after its list entry is read |
| finish | 1 | the last map entry written, cal_busy low and clk_en high; on[] shows the new map from the next edge |

A select follows the release of the previous pair by one edge, so the comparisons of a range start 265 cycles apart, 266 across the pivot. The first select comes at C + 65.

The partition keeps order within each class. Entries below the pivot go straight back into the list at the front of the range, because every position they fill has already been compared. Tied entries, the pivot among them at its own place in list order, are parked in a second array from the front of the range, and greater entries from its back. After the last comparison the tied run, and then the greater run read backwards, are copied back behind the lesser entries. The range then holds the lesser cells, the tied cells and the greater cells, each in its earlier list order, so tied cells stay in index order.

The lower part of the range is [low, low + nless - 1] and the upper part [high - ngreater + 1, high]. A part of fewer than two entries is finished. If both parts have two or more, the larger is pushed on the range stack and the smaller is sorted next, the lower one when they are equal in size. If only one has, it is sorted next. Otherwise the top of the stack is popped, and an empty stack ends the sort. A range sorted next is at most half of its parent, so a 63-cell sort never stacks more than four of the six entries.

A calibration takes 265 cycles for each comparison and about 130 more for the fill and the map, besides a few cycles for each range and one for each copied entry: 16,624 cycles (166 us) when every pair ties (62 comparisons), 0.69 ms for a sorted array (258 comparisons), about 0.93 ms for a typical array (350) and 5.2 ms at most (1953).

| Register | Bits | Reset |
|---|---|---|
| pos[0:62], the map | 63 x 6 | pos[c] = c |
| list[0:62], cells in sort order | 63 x 6 | none, filled at every start |
| copy[0:62], parked tied and greater cells | 63 x 6 | none |
| range stack, {low, high} | 6 x 12 | none, its depth cleared at every start |
| low, high, pivot, three parking pointers, copy-back pointer | 7 x 6 | none, set before use |
| sort state, entry index, first decision | 4 + 6 + 1 | idle |

## Size

Yosys maps the controller onto sky130_fd_sc_hd at tt (`make synth`, build/rtl/verso_steer_ctrl.syn.v).

| Version | Cells | Flops | Clock gates |
|---|---|---|---|
| decoder, constant map and pair sequencer | 825 | 230 | 1 |
| with the calibration, map written as in the first form | 4613 | 1494 | 1 |
| with the map written one edge after its read, this version | 4589 | 1507 | 1 |

The architecture's bound is 6000 cells. Of the 1507 flops, 873 are enable flops (sky130_fd_sc_hd__edfxtp_1) holding the list, the copy, the stack and the sort pointers, and 634 have a reset, 378 of them the map. Each of the list, the copy and the map has a single write port, so it needs one address decoder. An earlier form that wrote the list from each step of the sort separately took 7852 cells. In the first form the map was written in the same cycle as its read of the list, and the routed flow met setup at the slow corner by 0.13 ns after repairing 810 endpoints; the read and the write now sit in separate cycles (doc/flow.md).

## Co-simulation in ngspice

benches/logic_cosim.spice is generated by scripts/logic/make_cosim_spice.py from the port list of the shell rtl/verso_steer_cosim.sv. It holds two subcircuits.

`logic_cosim` has the ports clk, rst_n, code0 to code7, cal_start, test_go, test_a0 to test_a5, test_b0 to test_b5, q, on0 to on64, sa0 to sa62 (sel_a), sb0 to sb62 (sel_b), clk_en, comp_clk, cal_busy, test_done, test_first, test_second, vddd and vss, and one parameter.

| Element | Setting |
|---|---|
| input bridges | adc_bridge, threshold vdd/2 against vss, 1 ps delay, one per pin |
| input load | 5 fF from each input pin to vss |
| logic | one d_cosim instance running Icarus (`simulation="ivlng"`), one input and one output vector |
| output delay | `tdelay`, default 0.3 ns, from the clk threshold crossing to the start of each output edge |
| output bridges | dac_bridge, 0 to vdd, 0.2 ns rise and fall, one per pin |
| output resistance | 200 ohm in series with each output pin |

tdelay is the d_cosim instance's own output delay and can be set from 0.05 ns to 4 ns (`xlogic ... logic_cosim tdelay=4n`). vddd is not connected inside, because the bridges take their levels from the vdd parameter and the logic's power is estimated separately.

`code_source` has the ports clk, code0 to code7, vddd and vss, and the parameter `pattern` (0 sine, 1 step). It puts out entry m of its table at falling clk edge m, counted from 0 at the first falling edge of the run, through the same output bridges with a 0.3 ns delay. Its model (benches/stim/code_source.v) runs on Verilator, built by ngspice's vlnggen script, because the Icarus runtime serves only one d_cosim instance in an ngspice process. The two d_cosim instances carry different `irreversible` numbers (1 and 2).

### Naming the model files

A deck names the compiled models as `$ROOT/build/rtl/verso_steer_cosim.vvp` and `$ROOT/build/rtl/code_source.so`. signoff replaces `$ROOT` with the project root in the deck and in the files that the deck includes, fails the run when the named file is missing, and points the model at a link in the run folder. A relative path would resolve against the run folder, where ngspice runs, and fail. A command bench that runs its own ngspice on these subcircuits must replace `$ROOT` itself. `make rtl` builds both files.

### Code timing

Entry m of a table, put out at falling edge m (F_m), is registered at the next rising edge, decoded at the one after, and launched into the analog output by falling edge F_(m+2).

| Pattern | Table | Launching edges |
|---|---|---|
| sine (0) | entry m is sample n = m - 8, code round(127.5 + 127.5 sin(2 pi 7 n / 64)); after entry 71 the table continues from entry 8 | sample n at F_(n+10), so samples 0 to 63 at F_10 to F_73 |
| step (1) | 0 for entries 0 to 3, 255 for 4 to 7, 0 for 8 to 11, 255 for 12 to 15, 0 from 16 on | rising steps at F_6 and F_14, falling steps at F_10 and F_18 |

With the bench clock `pulse(0 {vdd} td 100p 100p 4.9n 10n)` the first rising edge starts at td and F_m crosses vdd/2 at td + 5.05 ns + m x 10 ns. For td = 5 ns the sine record starts at F_10 = 110.05 ns and ends 640 ns later, and the steps launch at 70.05, 110.05, 150.05 and 190.05 ns. rst_n must be high before the rising edge that registers the first entry that matters (td + 50 ns for the first step). The tables are in benches/stim/code_patterns.vh, written by scripts/logic/make_code_patterns.py and committed with it. Its functions `sine_codes()` and `step_codes()` give the same codes to Python.

## Logic power

The shell writes the controller's ports to logic_ports.vcd in the run folder. `scripts/logic/logic_power.py --vcd FILE --from-ns START --to-ns STOP` replays the input values from that file into an Icarus simulation of the synthesised netlist with the kit's cell models, dumps the gates over the window, and has OpenSTA read that dump with read_vcd and report the power with the tt library at 1.8 V. It prints one line, `power_logic_mw = X`, and the bench labels the figure an estimate. Its intermediate files go to logic_power/ beside the VCD.

The clock in the OpenSTA script is virtual, so the flops' clock pins take their activity from the dump like every other pin. A missing or garbled VCD, a missing input, an empty window, a failed simulation, no annotated pin or an OpenSTA error stops the script with a non-zero exit.

## Tests

`make test-rtl` compiles and runs the Icarus testbenches in tests/rtl/ and prints `N passed, M failed` and the run time for each, and the total. Each bench also fails on a watchdog (200 us, 1 ms for tb_reset, 2 s for tb_calibrate).

| Bench | Checks |
|---|---|
| tb_calibrate | 200 calibrations against the model's vectors, described below |
| tb_reset | no unknown output during reset with unknown inputs, reset values, no unknown output over 400 cycles with a pair comparison after reset, nor through a calibration after it (121 comparisons that tie, split, stack a range and pop it) and the read-back of its map |
| tb_divider | comparisons started at all 16 phases of the free-running divider; each comp_clk edge at 16k cycles after its select, eight edges a decision, both kept decisions from the edge 128 cycles after the select, comp_clk low while idle |
| tb_decoder | every code 0 to 255 decoded with the identity map two edges after it is set, and on[] moving only just after a rising edge |
| tb_pair | a comparator model with made-up cell currents and offset: cells 5 and 9 in both orders, ties of both signs inside the dead zone, the selects and clk_en during each decision, the pair rule, a cal_start rise during a pair starting nothing |

tb_reset, tb_decoder, tb_pair and tb_calibrate also run on the synthesised netlist, tb_calibrate on its first two vectors only. tb_divider reads internal registers and runs on the RTL only.

### Calibration bench

tests/cases/cal_vectors.txt is written by scripts/logic/make_cal_vectors.py (`make cal-vectors`, seed 63) and committed with it. For each of its 200 vectors it holds 63 integer cell values, a signed integer offset, and the map pos[0:62], the comparison count and the stack depth that the quick-sort and 1F1D of verso/model.py give with `Comparator(r_cal=1, offset_v=offset)`. The bench's comparator answers q = (value[calA cell] - value[calB cell] + offset > 0), the same decision, so a positive offset ties differences of less than the offset and a negative one ties differences up to its size.

| Vectors | Content |
|---|---|
| 0 to 9 | every cell equal, a sorted and a reversed array of distinct values, a dead zone wider than every difference at a positive and at a negative offset, two values only, steps of 3 at offsets 3 and -3, two drawn arrays at offsets 4 and -4 |
| 10 to 79 | 1000 (1 + 0.022 z) rounded, offsets -12 to 12 |
| 80 to 189 | 2, 4, 8 or 16 values, so many exact duplicates, offsets -1 to 1 |
| 190 to 199 | twice a permutation of 0 to 62, no ties, offsets -1 to 1 |

The set holds 65 positive, 92 negative and 43 zero offsets, 12 vectors in which every pair ties, 32,554 comparisons, and stacks up to four deep.

For every vector tb_calibrate pulses cal_start and checks:
- cal_busy high and clk_en low from the second edge after cal_start until the end, and clk_en the inverse of cal_busy at every change
- every pair inside the calibration, with two different cells one-hot on sel_a and sel_b, swapped 1320 ns and eight comp_clk edges after the select and released 1320 ns and eight edges after the swap
- the number of comparisons against the model's
- test_done, test_first and test_second unchanged
- the map, read through the ports: codes 0 to 63 with varying low bits must turn on exactly the cells whose model position is below code[7:2], and the binary cells must follow code[1:0]

The comparator model answers the inverse of the true decision at the first seven comp_clk edges after a select, as an unsettled cal line could, and the true one at the eighth. q moves 8 ns after each edge and holds between edges, 22 ns before the logic samples it. The DUT is reset before vectors 0, 16, 32 and so on, so the other vectors start from the previous map. In vectors 1, 8, 15 and so on a test_go pulse comes about 700 cycles into the calibration, a second cal_start rise and a test_go rise follow 300 cycles later, and test_go is held high past the end. None of them may start a pair.

A vector that fails any check counts once in `map_failures`. A missing, garbled or short vector file counts in `file_failures`, and the bench prints both with `vectors`, `comparisons` and `cycles`.

### Figures for signoff

`run_rtl_tests.py --figures` prints:
- `failures` for the logic_bench row, the sum of map_failures and file_failures of the calibration runs on the RTL and the netlist. A run that did not finish or printed no counts adds one, and so does a calibration run that ran another number of vectors than it was given or failed a check outside its counts. The script also reads the vector file itself and adds one for a garbled file or one of fewer than 200 vectors.
- `reset_unknowns` for the logic_reset row, the most unknown output bits that tb_reset counted on the RTL or the netlist, or 1 for a run that printed no count
- `own_failures`, the failed checks of the other benches, which check against their own reference functions
- `calibration_vectors`, `calibration_comparisons`, `calibration_cycles` and `calibration_seconds` of the RTL calibration run

Without `--figures` the command exits non-zero on any failed check. With it, the failed vectors and the unknown reset outputs are left to the two rows, so the command exits non-zero only on a run that did not finish or report, a garbled vector file, or a failed check of the other benches, which no row reads. It then also keeps the logs of failed runs in build/rtl/tests/ instead of printing them, because signoff voids a command run that prints Icarus's FATAL line. The planted tie-order fault is caught that way: 188 of the 200 maps differ, and the command prints failures = 188 and exits 0.

The run of `python3 scripts/logic/run_rtl_tests.py --figures --netlist build/rtl/verso_steer_ctrl.syn.v` on the first form of the calibration (map written in the cycle of its read), on a shared 8-core machine:

| Run | Checks | Simulated | Wall time |
|---|---|---|---|
| tb_calibrate, RTL | 1632 passed, 0 failed | 200 vectors, 32,554 comparisons, 8,697,229 cycles | 49.2 s |
| tb_calibrate, netlist | 20 passed, 0 failed | 2 vectors, 320 comparisons, 85,566 cycles | 11.0 s |
| tb_reset, RTL and netlist | 32788 passed each | 32,788 cycles | 0.9 s and 5.5 s |
| the other benches, RTL and netlist | all passed | | 4.6 s |
| all | 73603 passed, 0 failed | | 72 s |

It printed failures = 0, reset_unknowns = 0 and own_failures = 0, and so did the same command on this version (tb_calibrate 40.1 s on the RTL and 8.7 s on the netlist, 64 s in all). Icarus spends about 5.7 us a cycle on the RTL and about 130 us on the netlist, start-up included. The RTL keeps that low: the per-cell comparators of the decoder are continuous assignments, the pins are registered as one word, and the gated registers cost nothing between the steps of the sort. Most of the rest is Icarus reading variables in the one block that runs at every edge, and the clock itself.

tests/faults/tie_order.patch is a planted fault for signoff: it copies the tied cells back in reverse list order. On a scratch copy with the patch applied the same command printed failures = 188, one for every vector but the twelve in which no cell ties with a pivot, and without it failures = 0.

### Python tests

tests/test_cal_vectors.py checks the committed vectors against their generator, known answers of the model through the generator (every cell equal and the sorted array give the identity order, the sorted and reversed arrays 258 comparisons and a stack of four, and the tie edge of an offset of either sign), that the reader refuses eight kinds of garbled file, the failure count of a run (missing, garbled and short counts are failures), and tb_calibrate itself on one-vector files: a right file passes, a map with two cells exchanged or a comparison count one short gives one failure, and a garbled, empty, headless, unterminated or missing file fails.

tests/test_code_patterns.py checks the tables against their formulas, the committed include against its generator, and what code_source puts out over 200 edges of each pattern in Icarus. tests/test_logic_cosim_spice.py checks the committed subcircuits against their generator, the bit order of the d_cosim vectors, and that a port wider than 32 bits or a missing port is refused.

tests/test_logic_power.py checks the power script: a missing VCD, three garbled headers, a bad value, time going back, a missing input and an empty window must fail; a run with all inputs still must draw less than a twentieth of a run with the clock and code moving; and doubling the window over the same toggles must halve the power within 0.03.

## Benches

The figures below come from `signoff sim signoff/verso_steer.toml logic_smoke logic_pair --corner tt`, run again on the first form of the calibration with the same results. The rows cosim_code and cosim_pair_selects hold two of them in every signoff run. The tdelay sweep and the CPU times were measured on plain ngspice copies of the smoke deck with the version before the calibration and were not run again.

| Deck | Content | Figures at tt |
|---|---|---|
| benches/logic_smoke.sp | sine codes from code_source into the logic, 170 ns | logic_smoke_on_count = 23, logic_smoke_code = 90 and logic_smoke_top_cell = 21 at the launch of sample 5 (160.05 ns), logic_smoke_delay_ns = 0.406 from the clk edge to on22 |
| benches/logic_pair.sp | test_a = 5, test_b = 9, q high through the first decision and low through the second | logic_pair_first = 1, logic_pair_second = 0, logic_pair_done_ns = 2705.5, logic_pair_decide_first_ns and logic_pair_decide_second_ns = 1280, logic_pair_selects_ok = 1 |

With tdelay set to 0.05 ns and 4 ns the smoke deck gives a delay of 0.156 ns and 4.106 ns and the same code. Run by ngspice on one thread from the deck that signoff writes, the smoke deck takes about 3 s of CPU time (2.4 s to 3.1 s user and 0.35 s system over three runs, 0.36 s of it start-up) and the pair deck about 6 s. Most of it is the 10 ps and 100 ps step limits with 225 bridges, so a bench should not set a smaller step than its analog part needs. The logic power estimate on this version's netlist is 0.78 mW for the smoke run over 40 ns to 160 ns (mission mode) and 0.47 mW for the pair run over 70 ns to 2700 ns. The netlist before the calibration gave 0.53 mW and 1.05 mW for the same two VCDs. Mission mode costs more because the decoder now compares every code with a map held in flops, where the constant map had folded it into a thermometer decoder. The pair costs less because the clock gate now opens for three edges of the pair, not for all of them.
