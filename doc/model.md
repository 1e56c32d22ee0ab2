# Behavioural model

verso/model.py is a plain numpy model of the DAC and its calibration. It serves two benches: the calibration bench, which sorts 100 model arrays at the unit sigma, dead zone and noise of each fixed-seed die, and the model bench, which rebuilds the differential output of a transistor sine and compares the two. Every parameter comes from a block run that the same command makes at the same corner and sample.

## Equations

| Part | Equation or rule | Parameter, and the block run that gives it |
|---|---|---|
| unit currents | I_c = I_u (1 + sigma_u z_c), z from a seeded normal draw | sigma_u: operating point of array_core with bias_gen (benches/unit_mismatch.sp), 63 unary currents |
| binary cells | I = size I_u (1 + sigma z), size from the same operating point, sigma of the unit scaled by the source area (1.09 units for the 1-LSB cell, half a unit for the 2-LSB cell) | lsb1_units and lsb2_units of the same run |
| decision | q = [dI R_cal + v_os + v_n > 0], v_n drawn for every decision | v_os: trim search of benches/deadzone.sp (its signed half-width), R_cal 10 kohm as in that search (1 mV is 0.1 uA), v_n: input-referred .noise of benches/noise.sp, an estimate |
| pair | cells a then b on calA: (1, 0) greater, (0, 1) less, otherwise a tie | none |
| sort | stable three-way quick-sort on a range stack of six: middle pivot, each other cell of the range compared with it in list order, lesser cells, then the pivot with its ties, then greater cells, each class in list order; the smaller part next, the larger pushed (the lower part on equal sizes) | none |
| map | 1F1D: position k takes list entry k/2 for even k and 62 - (k-1)/2 for odd k | none |
| static | INL against the endpoint line and DNL of every step, in LSB of the mean step | none |
| one side | I = S (1 + g (vdda - V_ref)) / (1 + g R S) for the cells S on that side, measured at V_ref = 1.75 V | g: operating points of all 63 unary cells on cala at 1.70 V and 1.80 V, in the model bench's own deck |
| settling | each level is reached through exp(-t / tau) from the launching clk edge | tau: step of array_core from code 0 to 128 into the board load (benches/core_kick.sp), fitted between 50% and 2% of the step left |
| bias kick | v(t) = v_hold(t) (1 + delta(t)), delta = sum over launches of q_m h(t - t_m), q_m the summed drain move of launch m in unit cells times volts, h = k_slow exp(-t / tau_slow) - k_fast exp(-t / tau_fast) | h: step from code 128 to 255 less the 0-to-128 step, from 1.5 ns on (benches/core_kick.sp) |
| drain charge | a joining cell's drain takes near x jump from the output it joins and far x jump from the one it leaves, and the difference reaches the output as a pulse of area R (Q_p - Q_n) through the settling pole | near and far: two runs of benches/core_charge.sp with the outputs held 0.1 V apart either way, half the array stepped |
| SFDR, residual | as the sine bench defines them, on the same 64 codes and clk edges | none |

With no dead zone and no noise the sort equals numpy's stable argsort (tests/test_model.py), and the controller's map equals the model's for every array of the logic bench (doc/logic.md).

## Calibration bench

benches/calibration_bench.py runs at each of three fixed-seed mismatch samples at tt. It simulates unit_mismatch, deadzone and noise through the sample's header and netlist, takes sigma_pct, halfwidth_mv and input_uv from their own post scripts, and then draws 100 arrays at that sigma (seed 1), calibrates each with that offset and noise, and prints the mean of the maximum |INL| before and after.

## Model bench

benches/model_bench.py runs at tt on the nominal circuit. Its transistor record is benches/model_sine.sp: array_core (extracted), driver_bank, clock_buffer and bias_gen, fed by the on[] source of benches/stim/on_source.v with the controller's identity map, the board load of the sine bench and the cal lines held at vdda. The same deck first takes the 63 unary currents (one cell at a time on cala at 1.75 V) and the output conductance, so the model holds the same array as the record. The binary cells are read from the settled levels of codes 0, 1 and 2 at the start of the record. The bench then fails unless the model's settled level of every one of the 64 samples lies within 0.1 LSB of the record's, and prints both SFDRs, both residuals and their differences.

At tt the transistor SFDR sits on the quantization floor of the 64 codes, so sfdr_gap_db (the specification's row) cannot tell a right model from a wrong one, and the residual_gap row compares the largest residual bins instead.

## Residual attempts

The residual_gap row (at most 3 dB) is not met. Each attempt below was run at tt on the nominal circuit.

| Attempt | Model | Model residual (dBc) | Transistor residual (dBc) | Gap (dB) |
|---|---|---|---|---|
| 1 | settling and output conductance only, on the record of the whole-circuit sine of the last CI run | about 120 | 68.40 | about 52 |
| 2 | with the bias kick fitted from a single 128-to-255 step (0.2 pF estimated on vbn and vbc as in core_settle), same record | 72.2 | 68.40 | 3.8 |
| 3 | with the kick at dac_top's 50 fF and the drain charge of core_charge, in the model bench on the cut-down record | 75.27 | 67.31 | 7.96 |
| 4 | kick from the difference of two held-level steps, drain-charge pulse through the pole | 77.20 | 67.31 | 9.89 |

What the runs show:

- The bias kick is right. On the cut-down record the end-of-period errors of the 64 samples follow the model's with a correlation of 0.997 and a regression slope of 0.96 (26 uV rms against 27 uV), and a model without the kick leaves them unexplained (correlation 0.25).
- The drain charge is right to about 4%. The held-output runs give 14.6 fF a unit (near less far), and the difference of the two kick steps under the board load gives 15.1 fF.
- Bin 29 of the residual agrees within 2 dB, but bin 21 is 4.3e-4 of the carrier in the transistors and 1.3e-4 in the model, at phases 126 and 168 degrees. The kick and the drain charge nearly cancel there, so a third mechanism of about 3e-4 of the carrier at the third harmonic is missing from the model. Code-dependent settling (tau 0.134 ns on the 0-to-128 step and 0.140 ns on 128-to-255) accounts for about 1e-4 by estimate and was not added.

The attempts ran with 2.1 pF of decoupling a line. With the decoupling at 1.01 pF in array_core (doc/residual.md) the model, unchanged, was compared again, each by one `signoff sim signoff/verso_steer.toml model --corner tt`:

| Circuit | Model residual (dBc, bin) | Transistor residual (dBc, bin) | Gap (dB) |
|---|---|---|---|
| array_core and the comparator extracted, the other blocks as schematics | 73.16, 21 | 73.14, 14 | 0.07 |
| bias_gen and clock_buffer extracted as well | 73.16, 21 | 76.83, 14 | 3.67 |
| and driver_bank's schematic with its extracted wiring on ck and the gate lines | 73.16, 21 | 71.13, 21 | 2.03 |
| and driver_bank extracted, as in CI | 73.16, 21 | 68.33, 21 | 4.83 |

The model's figure does not move, since its parameters come from array_core and bias_gen alone, while the transistors' moves by 8.5 dB with wiring that the model does not take. At 1.01 pF the bias kick cancels most of the drain charge at bin 21, so the row is as sensitive to small parts of either path as the runs show, and it stays open.

## Settling check and the model fault

The residual matches the output to the ideal hold in gain and delay at the carrier, so a linear settling pole that is too slow hardly shows in it. We recomputed the model on the record of one `signoff sim signoff/verso_steer.toml model --corner tt` run of this version with tau at 0.134 ns and at ten times that:

| Model tau (ns) | Largest residual bin, model (dBc) | residual_gap_db | level_error_lsb | half_period_error_lsb |
|---|---|---|---|---|
| 0.134 (fitted) | 77.20 | 9.89 | 0.006 | 0.007 |
| 1.337 (ten times) | 79.88 | 12.56 | 0.074 | 2.10 |

On a mismatch sample the static errors of the identity map set the largest bin, and the pole moves it even less. The model bench therefore also prints half_period_error_lsb, the largest difference between model and transistors of the mean level over the ns centred 5 ns after each launching edge, where the step row asks for 0.5 LSB. The project rows model_settling (CI, tt) and model_settling_mismatch (`make records`, samples 1 and 2) hold it to 0.5 LSB.

## Full-scale step

benches/model_step.py predicts a step the model was not fitted on. It runs the kick and charge decks of the model bench (benches/core_kick.sp, benches/core_charge.sp), which give tau, the kick and the drain charge, and a transistor step of array_core (extracted) and bias_gen into the board load, every cell moved from outn to outp and back with each level held 40 ns (benches/model_step.sp, with the same gate edges and 1.6 kohm as the kick runs). At codes 0 and 255 every cell sits on the same output, so every drain is at the same level in both states and the output conductance changes only the total current, which the model takes from the kick run's operating point at code 255. The bench prints the level difference between model and transistors over the ns centred 5 ns after each launch, and the project row model_step holds the worse of the two to 0.5 LSB at tt.

One `signoff sim signoff/verso_steer.toml model_step --corner tt` run gave tau 0.134 ns, 0.0016 LSB after the up step and 0.00001 LSB after the down step, in 72 s of CPU time.

## The model fault

The model fault (tests/faults/model_tau_long.patch) makes the fit of the core step return a settling time constant ten times too long. It is a fault of signoff/verso_steer.toml against model_step, so CI catches it: on a patched copy model_step read 6.23 LSB with tau at 1.34 ns (`signoff sim` at tt). The same patch is planted in extra/records.toml against model_settling_mismatch, where in the `make records` run of the version before model_step it failed both samples, with 2.13 and 2.09 LSB (doc/recorded_runs.md).

With the sine's solver setting at chgtol 1e-13 (doc/run_time.md) one `signoff sim signoff/verso_steer.toml model --corner tt` run read the transistor residual at 67.53 dBc and the model's at 77.29 dBc, 9.76 dB apart, with sfdr_gap_db 0.55 dB, level_error_lsb 0.0063 and half_period_error_lsb 0.0067.
