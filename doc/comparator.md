# Calibration comparator

The comparator ranks two unary cells by the voltages their currents develop across a matched pair of 10 kohm loads. A resistively loaded NMOS preamplifier with a gain near 10 drives a StrongARM latch, and a NAND latch holds each decision for the logic. q is high when the cell on calA carries more current, that is when V(cala) < V(calb).

The comparator is one flat leaf, cells/comparator.spice, drawn by layout/comparator.tcl (doc/layout.md). The leaf holds four groups of devices and the wiring between them:

| Group | Devices | Connections |
|---|---|---|
| cal loads | xra, xrb | cala, calb to vdda |
| preamp | xpm1, xpm2 (pair), xpm3 (tail), xpr1, xpr2 (loads), xpc1, xpc2 (band limit) | inputs calb (xpm1) and cala (xpm2), outputs prep and pren, tail gate vtail |
| StrongARM | xci1, xci2 (clock buffer), xsm0 to xsm10, xsb1 to xsb4 (output buffers) | inputs prep and pren, clock comp_clk, outputs latp and latn |
| NAND latch | xhp1 to xhp4, xhn1 to xhn4 | set by latn, reset by latp, output q |

The preamp sees calb on its positive input, so a lower V(cala) drives prep up, the StrongARM pulls latn low and the NAND latch sets q. The 0.5 pF of switch drains and wiring on each cal line belongs to the array and is placed in the testbenches. Every bench that holds the comparator simulates its extraction, since signoff/verso_steer.toml carries its layout key, so no wiring inside it is estimated. Before it was drawn, the benches added 10 fF on each preamp output and 3 fF on each latch output, outside the leaf because LVS refuses ideal elements.

## Operation

The StrongARM evaluates on the rising edge of comp_clk and resets while comp_clk is low. Its clock buffer has two inverters, so the internal clock follows comp_clk. This matches the controller, whose 8th rising comp_clk edge comes exactly 128 clk cycles after a select and which keeps q four cycles later, leaving the comparator at least 30 ns to resolve. Between evaluations the StrongARM outputs both sit high, so the NAND latch holds the last decision through the 80 ns reset phase.

The preamp bandwidth is limited to about 10 MHz by a MIM capacitor on each output. This keeps the noise bandwidth small and filters the StrongARM kickback before the next decision.

The tail of the preamp is a 1:1 copy (W 2 um, L 1 um) of the diode in bias_gen that carries one unit current. bias_gen delivers 31.3 uA into it at tt, 30.4 uA at ss_cold and 32.0 uA at ff_hot, and every device of its tail branch keeps at least 90 mV above Vdsat (comp_preamp, `signoff sim` on the schematic; the design review, round three, case 1).

## Sizes

| Group | Device | W / L (um) | Reason |
|---|---|---|---|
| cal loads | xra, xrb | res_high_po_2p85, L 86.4 | 10 kohm, 246 um2 gives 0.14% sigma each, 0.6 mV of dead zone |
| preamp | xpm1, xpm2 | 48 / 2, 8 fingers | 96 um2 gives 0.48 mV pair sigma, gm/Id near 20 |
| preamp | xpm3 (tail) | 2 / 1 | 1:1 copy of the bias diode |
| preamp | xpr1, xpr2 | res_high_po_1p41, L 160 | 37 kohm, gain above 8 at ff_hot |
| preamp | xpc1, xpc2 | MIM 14 x 14 | 0.4 pF, output pole 8 to 13 MHz |
| StrongARM | xci1, xci2 | 0.42 / 0.15 n, 0.84 / 0.15 p; 1 / 0.15 n, 2 / 0.15 p | two-stage clock buffer |
| StrongARM | xsm0 (tail) | 1 / 0.5 | weak, slows the common-mode fall |
| StrongARM | xsm1, xsm2 | 8 / 0.5, 4 fingers | 2.7 mV sigma, 0.3 mV at the cal inputs |
| StrongARM | xsm3, xsm4 | 2 / 0.5 nfet | regeneration, longer than minimum for matching |
| StrongARM | xsm5, xsm6 | 4 / 0.5 pfet | pull the winning node back early |
| StrongARM | xsm7 to xsm10 | 1 / 0.15 pfet | reset of both outputs and both pair drains |
| StrongARM | xsb1, xsb3 | 1 / 0.15 n, 0.42 / 0.5 p | low-threshold first buffer (0.67 V to 0.69 V) |
| StrongARM | xsb2, xsb4 | 0.42 / 0.15 n, 0.84 / 0.15 p | restore the polarity, drive the NAND inputs |
| NAND latch | xhp1 to xhp4, xhn1 to xhn4 | 1 / 0.15 | NAND pair, drives the logic input |

The StrongARM output buffers keep the NAND latch off the regenerating nodes. A NAND input loads its driver by an amount that depends on the latch state, and without the buffers the previous decision outweighed 1 mV at the latch input (0.1 mV at the cal inputs). The winning node dips to 0.89 V to 0.94 V before it recovers, so the first buffer inverter is skewed to switch near 0.68 V and q shows no glitch when a decision repeats.

## Results

Schematic, from `signoff run signoff/verso_steer.toml` (the run of `make test`), which runs comp_preamp, comp_resolve and noise at every corner. bias_gen's tail branch changed after that run. comp_preamp now reads a gain of 10.76 at tt, 13.24 at ss_cold and 8.74 at ff_hot, noise 81.0 uV at tt (`signoff sim`, schematic), and the other figures of the table were not rerun. The dead-zone flip points at each corner are from `signoff sim signoff/verso_steer.toml deadzone --corner CORNER --samples 0`, the plain deck with no mismatch.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Cal line level (V) | 1.487 | 1.365 | 1.613 | comp_preamp |
| Preamp output common mode (V) | 1.253 | 1.166 | 1.384 | comp_preamp |
| Pair Vds (V) | 0.52 | 0.58 | 0.50 | comp_preamp |
| Tail Vds (V) | 0.73 | 0.58 | 0.88 | comp_preamp |
| Preamp gain | 10.3 | 12.1 | 8.5 | comp_preamp |
| Preamp bandwidth (MHz) | 10.0 | 8.2 | 12.6 | comp_preamp |
| Cal line settling to 1e-4 (ns) | 149 | 176 | 121 | comp_preamp |
| Preamp output settling to 1e-4 (ns) | 184 | 221 | 149 | comp_preamp |
| Decisions correct at 0.1 mV, both signs | yes | yes | yes | comp_resolve |
| q delay after the evaluating edge (ns) | 1.8 | 2.0 | 1.5 | comp_resolve |
| Winning node dip (V) | 0.89 | 0.90 | 0.94 | comp_resolve |
| Comparator power without the cal lines (uW) | 55 | 47 | 61 | comp_resolve |
| First flip point, no mismatch (mV) | 0.016 | 0.016 | 0.016 | deadzone |
| Half-width, no mismatch (mV) | -0.016 | -0.016 | -0.016 | deadzone |
| Input noise, .noise estimate (uV rms) | 82 | 66 | 100 | noise |

The flip points without mismatch lie within one search step (0.031 mV) of zero, so the schematic has no systematic offset to speak of.

When the four cells became one flat leaf, one `signoff sim` run at tt of each of comp_preamp, comp_resolve, noise and deadzone (50 samples) gave every figure of the table and the dead-zone sigma unchanged to the digits shown.

The dead-zone row, schematic, from the same `signoff run`: sigma 0.836 mV over 50 fixed-seed samples (the specification's limit is 3.1 mV), with half-widths from -1.67 mV to 1.77 mV. In every sample the swapped flip point is the negative of the first, as expected for a static offset with no memory. Ten samples each at ss_cold and ff_hot, run once with `signoff sim` on a working copy of the configuration for information, gave 0.73 mV and 0.83 mV.

The sigma agrees with an estimate from the kit's mismatch coefficients:

| Source | Estimate at the cal inputs (mV) |
|---|---|
| cal load pair | 0.61 |
| preamp pair | 0.48 |
| preamp loads (0.2% over gm/Id of 20) | 0.10 |
| StrongARM (3 mV to 5 mV over a gain of 10) | 0.3 to 0.5 |
| Sum of squares | 0.85 to 0.93 |

The cal-line settling exceeds the 110 ns line of the architecture's budget. The input pair and its Miller capacitance add about 0.6 pF to each line, and the 10 MHz output pole adds a second time constant of 16 ns. The worst case (221 ns at ss_cold) is still a sixth of the 1.28 us before the decision.

## Layout and extraction

The floorplan and the matching are in doc/layout.md. signoff/comparator.toml signs the drawn block off on its own: DRC (KLayout and Magic), LVS against cells/comparator.spice, C extraction, and one row, comparator_offset, the signed dead-zone half-width of the extracted comparator with no mismatch, at most 0.3 mV in magnitude at every corner. Its bench, comp_offset, holds only the extracted comparator. The tail takes its bias from a kit nfet of the bias diode's size fed by a bench reference of 31.25 uA with 10 Mohm in parallel, and the cal lines have the same sources and 0.5 pF loads as the deadzone bench.

In `signoff run signoff/comparator.toml -j 2` on this version, comp_offset read first flip points of -0.016 mV and swapped ones of 0.016 mV at tt, ss_cold and ff_hot, so comparator_offset is 0.016 mV at every corner, one search step, as on the schematic (0.016 mV in a `--schematic` run of the same bench at ff_hot). ngspice's `rusage all` gives 2.2 s to 2.6 s of analysis time for the 20 decisions of a run. Two layouts before this one read more, and the design notes say why: -1.20 mV at tt, then 0.17 mV at ff_hot, which already turned the 0.1 mV decisions of comp_resolve wrong.

signoff/verso_steer.toml carries the comparator's layout key, so deadzone, noise, comp_preamp, comp_resolve, calibration and rank simulate the extraction, and the benches no longer add estimated wiring inside the comparator. One `signoff sim signoff/verso_steer.toml BENCH --corner tt` run of each gave, on the extraction and on the schematic (`--schematic`, which now runs without the estimated wiring):

| Figure at tt | Extracted | Schematic | Bench |
|---|---|---|---|
| Preamp output common mode (V) | 1.249 | 1.253 | comp_preamp |
| Preamp tail current (uA) | 29.49 | 29.49 | comp_preamp |
| Preamp gain | 10.38 | 10.31 | comp_preamp |
| Preamp bandwidth (MHz) | 8.8 | 10.3 | comp_preamp |
| Cal line settling to 1e-4 (ns) | 168 | 147 | comp_preamp |
| Preamp output settling to 1e-4 (ns) | 208 | 182 | comp_preamp |
| q delay after the evaluating edge (ns) | 3.95 | 1.77 | comp_resolve |
| Winning node dip (V) | 0.88 | 0.89 | comp_resolve |
| Comparator power without the cal lines (uW) | 57 | 55 | comp_resolve |
| Input noise, .noise estimate (uV rms) | 77.4 | 81.9 | noise |
| Dead-zone mean over 50 samples (mV) | -0.134 | 0.204 | deadzone |
| Dead-zone sigma over 50 samples (mV) | 0.977 | 0.836 | deadzone |
| Half-widths over 1.56 mV (samples of 50) | 4 | 2 | deadzone |
| Calibrated INL, three samples (LSB) | 0.274, 0.226, 0.245 | | calibration |

The schematic column of comp_resolve and noise is from the Results table above, and the rest from `--schematic` runs of this version. The split preamp loads add one contact resistance to each (0.7%), which lowers the output common mode by 4 mV and raises the gain, and 57 fF of wiring on each preamp output against the 10 fF estimated lowers its bandwidth. The latch outputs carry 18 fF of wiring against the 3 fF estimated, so q comes later, still far inside the 30 ns that comparator_resolve allows.

The extraction splits the preamp pair into 16 fingers and the latch pair into 8, and every finger draws its own mismatch, so the 50 extracted samples are other dies than the schematic's 50. A sigma from 50 samples is uncertain by about 10%, so the two sigmas (0.977 mV and 0.836 mV) differ by about one and a half standard errors of their difference, and both means lie within two standard errors of zero. dead_zone (at most 3.1 mV) is met on both. The 50 extracted runs took 302 s of ngspice analysis time against 148 s on the schematic. In the calibration run at tt the extracted comparator gave offsets of -1.23 mV, -0.48 mV and -1.11 mV and noise of 77.2 uV to 78.1 uV in the three samples, with unit sigmas of 1.94%, 1.79% and 1.85%.

## Testbenches

| Bench | Contents | Figures |
|---|---|---|
| deadzone | bias_gen and comparator, trim search | first_flip_mv, swapped_flip_mv, decisions, and halfwidth_mv from benches/post_deadzone.py |
| comp_offset (signoff/comparator.toml) | the extracted comparator alone, its tail from a bench diode, the same trim search | as deadzone |
| noise | bias_gen, two cells of the core on the cal lines and the comparator, StrongARM in reset, .noise | input_uv, input_cells_uv, input_total_uv, gain, output_uv, bw_hz, cal_load_pct, pair_pct from benches/post_noise.py |
| comp_preamp | bias_gen and comparator, operating point, .ac and a 2 mV trim step | gain, bw_hz, cal_bw_hz, settle_ns, cal_settle_ns and the bias levels from benches/post_comp_preamp.py |
| comp_resolve | bias_gen and comparator, trim of 0.1 mV changing sign every two decisions | decisions_ok, q_rise_ns, q_fall_ns, resolve_ns, winner_dip_v, power_uw from benches/post_comp_resolve.py |

The noise, comp_preamp and comp_resolve decks write their waveforms and values to the run folder, and their post scripts compute every figure (the Measurements note, sections Preamp, Comparator decisions and Noise). All benches use bias_gen with a bench reference of 31.25 uA (an ideal source from vdda with 10 Mohm in parallel), 3 pF on vbn and on vbc for the array's gates, a 31.25 uA source with 10 Mohm in parallel on each cal line for the cells (the noise bench has two cells of the core there, written as core_slice), and 0.5 pF on each line. comp_clk comes from a pulse source with 0.2 ns edges through 200 ohm, and q is loaded by 10 fF.

### Dead-zone search

The trim dI shifts the two cal currents to I0 + dI/2 and I0 - dI/2 and is given in mV at the cal inputs (dI times 10 kohm). The first decision puts I0 + dI/2 on cala, and the swapped decision puts it on calb. The deck bisects each decision's flip point over 16 mV either side of zero in ten steps, which leaves a bracket of 0.031 mV, and reports the middle of the bracket. Each step restarts the transient from the operating point with the new trim and reads q 30 ns after the second evaluating edge (0.35 us). The logic keeps the eighth edge's decision so that the cal lines settle after a select, but the bench starts with the lines settled at the operating point, and reading after the eighth edge gave the same flip points in samples 1 to 10 at tt in three times the run time (doc/run_time.md). An end of the range that the bisection never moved is decided once more, and a flip point outside the range prints an error, so the run fails.

The search is benches/deadzone_search.inc, which the deadzone and comp_offset decks include. ngspice reads a word that starts with a dollar sign after a blank as a comment in an included file, so the search passes vectors to its commands by name and prints its results with `print`. The deck writes the two flip points to deadzone.txt in its run folder and benches/post_deadzone.py reads them and prints halfwidth_mv = (swapped - first) / 2. A run takes 20 decisions and about 12 s on one core. A step limit of 2 ns gives the same flip points as 0.2 ns (checked on two samples). The search is tested in tests/test_deadzone_search.py on a stand-in comparator with a known offset of 0.7 mV and of -2.3 mV, and with offsets that must fail (20 mV, and a comparator stuck low).

### Noise

Two cells of the core (core_slice, with bias_gen) sit on the cal lines as in a pair test, one switched onto cala and one onto calb, and an ac-only source on cala marks the input. .noise runs from 1 kHz to 1 GHz with the output across the preamp outputs and the StrongARM held in reset as its load. The lower end is about the inverse of a calibration (0.9 ms to 5 ms), below which the cells' 1/f noise is a slow offset of the whole sort. The StrongARM decides within 2 ns, so it samples the whole output noise, and each noise is the integrated output noise over the low-frequency gain. Above 1 GHz less than 1% of the noise power remains.

The bench prints the comparator alone (input_uv, the specification's comparator_noise row) and with the cells (input_total_uv), and the calibration bench's model takes the total (the design review, round three, case 2). In one `signoff sim signoff/verso_steer.toml noise --corner tt` run on the extracted comparator the comparator alone read 76.1 uV and the total 311.0 uV, of which 301.5 uV come from the cells and bias_gen, mostly the source halves' 1/f noise. The calibration run at tt with the total (`signoff sim signoff/verso_steer.toml calibration --corner tt`) gave calibrated INL of 0.277, 0.291 and 0.294 LSB on its three samples, whose unit sigmas were 2.13%, 1.83% and 2.19% and whose noise was 309 uV to 315 uV.

The post script checks that the cal-load resistors appear as noise sources (47% of the comparator's own output noise power at tt, the input pair most of the rest) and fails otherwise. Devices are silent in transient and ngspice has no periodic noise analysis, so the figures are .noise estimates and a note says so. They leave out the StrongARM's own noise during regeneration.
