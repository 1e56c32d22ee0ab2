# Verso-steer datasheet

Verso-steer is an 8-bit, 100 MS/s current-steering transmit DAC for SKY130 (sky130A). Its differential current output drives 2 mA full scale into 50 ohm per side to the analog supply. A foreground self-calibration ranks the 63 unary cells on one comparator and writes a thermometer-to-cell map that spreads their errors along the code, so the integral nonlinearity drops to about half of its uncalibrated value.

The IP is two parts. dac_top (cells/dac_top.spice) holds the analog blocks: bias_gen, array_core, driver_bank, clock_buffer and the comparator. verso_steer_ctrl (rtl/verso_steer_ctrl.sv) is the controller in sky130_fd_sc_hd: the input register, the thermometer decoder with its map, the pair sequencer and the calibration. The two connect through on[64:0], the cal-line selects, clk_en, comp_clk and q (doc/logic.md).

## Pins

| Pin | Part | Direction | Function |
|---|---|---|---|
| outp, outn | dac_top | out | differential current output, each loaded by 50 ohm to vdda and 2 pF |
| iref | dac_top | in | reference current, 31.25 uA into the pin |
| vdda | dac_top | supply | array, bias and comparator |
| vddd | dac_top, verso_steer_ctrl | supply | latch drivers, clock buffer and controller |
| vss | dac_top | ground | |
| clk | both | in | sample clock, 100 MHz |
| rst_n | verso_steer_ctrl | in | asynchronous reset, low active; the map resets to identity |
| code[7:0] | verso_steer_ctrl | in | offset-binary code, registered at every rising clk edge |
| cal_start | verso_steer_ctrl | in | a rise starts a calibration |
| cal_busy | verso_steer_ctrl | out | high while a calibration or a pair test runs |
| test_go, test_a[5:0], test_b[5:0] | verso_steer_ctrl | in | a rise of test_go compares cells test_a and test_b; ignored while cal_busy is high |
| test_done, test_first, test_second | verso_steer_ctrl | out | the two decisions of the last pair test |

A code sampled at rising edge k reaches the output after the falling edge that follows edge k + 1, so the latency is 1.5 clock periods to the launch. With every block extracted the output crosses its midpoint 0.99 ns after the launching edge at tt, 1.28 ns at ss_cold and 0.78 ns at ff_hot (edge_ns of the step bench in the run of the Performance table, printed and not judged). With driver_bank's schematic in its place the crossing came 0.61 ns after the edge at tt (step_edge_delay_sweep, doc/recorded_runs.md), and the drawn bank's ck-to-gate delay alone is 0.34 ns longer than its schematic's at tt (row bank_ck_delay, 0.618 ns against 0.274 ns, pending).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| clk | | 100 | | MHz |
| iref | | 31.25 | | uA |
| load per side | | 50 ohm to vdda, 2 pF | | |

The corners of every bench are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.89 V, 85 C, low resistors and capacitors).

vdda and vddd are independent within 1.71 V to 1.89 V. With one at 1.71 V and the other at 1.89 V, at ff_hot and at ss_cold, no row moved past its limit in the split-supply runs of doc/crossed_corners.md, which held the extracted array_core in the step and every other block, driver_bank among them, as a schematic: the full-scale step settled in 1.29 ns to 1.65 ns, the lowest switching drain stayed at 1.40 V or above, the out-switch gates crossed at 0.41 V or below and the comparator decided within one search step. With every block extracted the step settles more slowly: 2.219 ns at ss_cold with equal supplies (Performance table) against 1.657 ns with the schematics of doc/crossed_corners.md. The split supplies have not been run with the extracted blocks. The switch gates swing to vddd while the switches' n-well sits at vdda, so an off cal switch leaks 11.7 nA at ff_hot with vddd at 1.71 V and vdda at 1.89 V, against 0.93 nA with both at 1.89 V (driver bench, schematic). The design review (round three, case 3) worked 21.6 nA for that split, against 2.7 nA with equal supplies, from an operating point of one switch. Either figure is under 0.07% of a unit and nearly the same for every cell.

## Performance

Every figure below comes from the `.ci/run` of the README's Results section, through `signoff run signoff/verso_steer.toml` on a clean clone. Transistor figures hold every analog block as extracted from its layout (wiring capacitance), with only the routes between the blocks estimated. Model figures come from verso/model.py with parameters from block runs of the same command.

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SFDR, 10.9375 MHz at 100 MS/s, 0 dBFS (dBc) | at least 45, stretch 52 at tt | 55.85 | 55.66 | 55.92 | transistors, every block extracted, sine bench |
| largest residual bin, output less the ideal hold (dBc) | at least 60 (project) | 67.67 | 60.62 | 67.87 | transistors, every block extracted, sine bench |
| full-scale step settled to 0.5 LSB (ns) | at most 5 | 1.888 | 2.219 | 1.642 | transistors, every block extracted, step bench |
| power, full-scale sine (mW) | at most 11 at tt | 5.21 | 4.94 | 5.52 | transistors, and an OpenSTA estimate for the controller |
| dead-zone half-width, sigma of 50 fixed-seed samples (mV) | at most 3.1 | 0.845 | | | transistors, extracted comparator, deadzone bench |
| comparator input noise alone, rms, 1 kHz to 1 GHz (uV) | reported | 76.1 | 60.3 | 92.7 | .noise of the extracted comparator, an estimate |
| comparator input noise with the two selected cells (uV) | reported (project) | 311.0 | 355.6 | 270.2 | .noise of the comparator, two core cells and bias_gen, an estimate |
| two cells 0.5% apart ranked in both orders | ranked | ranked | ranked | ranked | transistors, extracted array and comparator, rank bench |
| bias overshoot on a 10% iref step (%) | at most 10 | 1.0e-7 | 8.7e-7 | 0 | transistors, extracted bias_gen, bias bench |
| preamp tail current (uA) | 29.69 to 32.81 (project) | 31.26 | 30.37 | 32.20 | transistors, extracted bias_gen and comparator, comp_preamp bench |
| unit current sigma, three fixed-seed samples (%) | at most 2.5 (project) | 2.14, 1.95, 2.39 | | | transistors, extracted array |
| model SFDR against transistors (dB) | at most 3 | 0.04 | | | model against the cut-down transistor sine |
| largest residual bin, model against transistors (dB) | at most 3 (project) | 4.83, missed | | | model against the cut-down transistor sine |
| model full-scale step against transistors, 5 ns after each launch (LSB) | at most 0.5 (project) | 0.0019 | | | model against the transistor step of the core |
| controller maps that differ from the model's, 200 arrays | 0 | 0 | | | Icarus, RTL and synthesised netlist |
| controller outputs unknown after reset | 0 | 0 | | | Icarus, RTL and synthesised netlist |
| controller setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.355 | | | stock OpenROAD flow, routed |
| controller hold slack (ns) | at least 0 | 0.159 | | | stock OpenROAD flow, routed |
| routing, antenna and open-net violations | 0 | 0 | | | stock OpenROAD flow, routed |

The sine's 64 codes set a quantization floor of 55.83 dBc, so SFDR at every corner sits on that floor and the residual row shows the analog part. The sine runs at a charge tolerance that reads both figures within 0.2 dB of a run at reltol 1e-5 at tt and ss_cold (doc/run_time.md). At ss_cold the residual's largest bin is the second harmonic, 0.62 dB above the row, which the extracted driver_bank brings (doc/residual.md). The model's largest residual bin lies 4.83 dB above the transistors' at tt, missing the project's 3 dB (doc/model.md).

## Linearity and calibration

INL is given against the endpoint line, in LSB of the mean step, from the model. At each of three fixed-seed mismatch samples at tt the calibration bench simulates the unit currents, the comparator's dead zone and its noise, and the model then draws and calibrates 100 arrays at those figures (doc/model.md).

| Sample | Unit sigma (%) | Comparator offset (mV) | Noise with the cells (uV rms) | Mean max \|INL\| before (LSB) | Mean max \|INL\| after (LSB) | Mean comparisons |
|---|---|---|---|---|---|---|
| 1 | 2.14 | -0.39 | 309.6 | 0.604 | 0.282 | 272 |
| 2 | 1.95 | 0.86 | 315.7 | 0.556 | 0.254 | 218 |
| 3 | 2.39 | -1.02 | 311.9 | 0.675 | 0.309 | 221 |

The limit is 0.5 LSB after calibration, met on every sample. The stretch goal of 0.3 LSB is met on the first two samples and missed on the third (0.309 LSB), the sample with the largest unit sigma. The noise is that of the comparator with the two selected cells and bias_gen, mostly the source halves' 1/f noise, about four times the comparator's own (the design review, round three, case 2). A dead zone makes ties, and tied cells are not sorted further, so a die with a wider dead zone takes fewer comparisons.

The comparator's offset leaves a dead zone in which a pair ties, whichever order the cells take on the cal lines. Two cells 0.5% apart differ by 1.5625 mV on the cal lines (0.5% of 31.25 uA on the nominal 10 kohm loads), so a die whose dead-zone half-width exceeds that ties them, in a calibration and in a pair test on the test pins alike. In the 50 fixed-seed mismatch samples of the deadzone bench at tt, on the extracted comparator in the CI run above, 2 dies (4%) tie a 0.5% pair (row deadzone_pair_ties, reported). The dead-zone sigma of the same run is 0.845 mV, so 99% of dies rank a pair that differs by 2.576 sigma or more, 2.18 mV on the cal lines or 0.70% of a unit. An earlier run of the comparator's schematic, `signoff sim signoff/verso_steer.toml deadzone --corner tt --samples 50` with another bias_gen and so other draws, gave 5 dies (10%) and a sigma of 0.854 mV, so the share of ties rests on a few dies either way. A tie is the design's rule and not an error: the sort keeps tied cells in index order, and the calibrated INL above already includes the dead zone of each sample.

A comparison takes 265 clock cycles, so a calibration takes about 0.5 ms to 0.8 ms at 100 MHz on these dies. The bounds are 0.17 ms when every pair ties and 5.2 ms for the worst order of the sort (doc/logic.md). Over the 200 arrays of the logic bench, which include those extremes, the controller took 32,554 comparisons and 8,697,229 cycles, 0.43 ms an array on average, and wrote the model's map in every case.

![INL before and after calibration](inl_calibration.png)

## Dynamic performance

The plots are drawn by scripts/plot_datasheet.py from the records that the CI run above left: the sine and the step at tt, and for the INL plot one model array (seed 1) at the figures of calibration sample 1. The layout pictures are drawn by scripts/plot_layout.py from the GDS files (`make layout-png`).

![Sine spectrum and residual](sine_spectrum.png)

![Full-scale step](full_scale_step.png)

## Power

| Supply (mW) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda | 3.77 | 3.58 | 3.97 |
| vddd, latch drivers and clock buffer | 0.59 | 0.52 | 0.70 |
| iref | 0.06 | 0.05 | 0.06 |
| controller, estimate | 0.79 | 0.79 | 0.79 |
| total | 5.21 | 4.94 | 5.52 |

The analog figures are the mean supply power of the sine bench, with driver_bank extracted, whose wiring nearly doubles the vddd figure of its schematic. The controller's figure is an OpenSTA estimate on the synthesised netlist with the activity of the tt run and the tt_025C_1v80 Liberty, so it is the same at every corner. During a calibration the array is idle and the controller's clock gate opens for three edges of each comparison.

## Area

Every analog block is drawn. The areas are the bounding boxes that signoff reports from each block's own configuration.

| Block | Area (um2) | Size (um) |
|---|---|---|
| array_core, with the bias decoupling | 10,483 | 201.7 by 52.0 |
| driver_bank | 9,499 | 201.6 by 47.1 |
| comparator | 11,278 | 73.0 by 154.5 |
| bias_gen | 548 | 16.0 by 34.2 |
| clock_buffer | 239 | 23.2 by 10.3 |
| analog blocks in all | 32,047 | |
| verso_steer_ctrl | 174,013 core, 83,496 in cells | routed by the stock flow, 5,837 cells (doc/flow.md) |

driver_bank abuts array_core's top edge with its gate lines meeting the core's ports, and clock_buffer sits over the bank's middle, so those three form one 201.6 um wide stack about 109 um tall. The controller's core area is that of the flow's floorplan at 40% utilization. Its 1,507 flops (synthesis, doc/logic.md) hold the map, the sort's list and its copy, the range stack and the sequencer.

![Drawn blocks side by side](drawn_blocks.png)

![Layout of array_core](array_core_layout.png)

![Layout of the comparator](comparator_layout.png)
