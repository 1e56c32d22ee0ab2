# What the sine's residual shows

At every corner the sine's SFDR sits on the quantization floor of its 64 codes (55.83 dBc for an ideal zero-order hold), so it cannot tell how much the analog part adds. The sine bench therefore also prints the residual: the differential output less the ideal zero-order hold of the same codes, matched in gain and delay at the carrier (doc/measurements.md). Its largest bin below fs/2 is the figure of the project row residual, at least 60 dBc at every corner. The record holds seven periods of the sine, so the carrier is bin 7, the second harmonic bin 14 and the third harmonic bin 21.

## Mechanism

Two paths put a third harmonic into the output, with opposite signs.

- **Bias kick.** The cells share two bias lines, vbn on the source gates and vbc on the cascode gates. When a cell moves from outn to outp, its cascode drain moves by the differential output v, and through the gate-drain capacitance of the cascode (and, one step removed, through the source node) it pushes charge onto vbc and vbn. The cells that move the other way push the opposite charge, so the kick of one sample is proportional to the signed change of the code times v. For the sine that is sin(wt) cos(wt), a component at twice the signal frequency. The bias lines pass it on to the current of every cell that is on, and a gain modulation at 2f on a signal at f puts the third harmonic into the output. The decoupling of vbn and vbc scales this path as 1/C.
- **Drain charge.** Each switching cell draws the charge of its own drain node, about 9 fF on the extracted core, from the output it joins, which is proportional to v times the number of cells that switch. This path does not depend on the decoupling.

An earlier run showed the opposite signs: 10 fF more on every cascode drain raised the residual by 1.4 dB while the bias kick dominated (61.3 to 62.7 dBc at tt, 0.21 pF of decoupling). The residual is therefore the magnitude of a sum of two phasors, R(C) = |A + B/C|, with A the drain-charge path and B/C the bias kick. It falls as the decoupling grows until B/C cancels the part of A in line with it, and rises again towards |A| beyond that.

## Decoupling sweep

Every run below is the sine bench of signoff/verso_steer.toml at its CI setting (reltol 1e-4, KLU, bypass off, chgtol 1e-13, within 0.3 dB of a reltol-1e-5 reference, doc/run_time.md), one `signoff sim` run each, with array_core extracted and the other blocks as schematics. C is the MIM capacitance on each of vbn and vbc.

The first sweep kept the decoupling in bias_gen as two square MIMs a line, on the extracted array_core of the previous release. The 2.1 pF row is the last CI run of that release.

| C (pF, nominal) | tt: residual_dbc, bin, residual_rms_lsb | ss_cold: residual_dbc, bin, residual_rms_lsb |
|---|---|---|
| 2.1 | 67.46, 21, 0.0425 | 68.44, 21, 0.0483 |
| 4.2 | 64.89, 21, 0.0543 | 65.25, 21, 0.0589 |
| 8.4 | 63.82, 21, 0.0601 | 64.46, 21, 0.0626 |
| 16.8 | 63.55, 21, 0.0617 | not run |

More decoupling made the residual worse, not better, so the 2.1 pF of the previous release already lay past the cancellation point. The second sweep therefore went below 2.1 pF, with the decoupling drawn where it now stays: six MIMs of 30 um by l a line in array_core over the source rows, with bias_gen holding none. Each row is its own layout, checked by DRC and LVS before the run. The 0.70 pF row has three MIMs a line instead of six.

| C (pF) | l (um) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.70 | 3.7 | 77.86, 14, 0.0197 | not run | not run |
| 1.01 | 2.6 | 75.97, 21, 0.0239 | 70.30, 14, 0.0340 | not run |
| 1.41 | 3.7 | 70.21, 21, 0.0335 | 69.25, 14, 0.0418 | 72.76, 21, 0.0280 |
| 2.10 | 5.6 | 67.21, 21, 0.0436 | 68.31, 21, 0.0496 | not run |
| 2.79 | 7.5 | 65.84, 21, 0.0497 | 66.61, 21, 0.0538 | not run |
| 6.95 | 19.0 | 63.82, 21, 0.0601 | not run | not run |

At 2.1 pF the two sweeps agree within 0.25 dB at tt and 0.13 dB at ss_cold, so moving the decoupling from bias_gen into array_core, with its vss bottom plates over the source rows, changed little.

## Fit and choice

A least-squares fit of R(C)^2 = p + q/C + s/C^2, the squared magnitude of the two-phasor sum, to the five tt points where bin 21 is the largest (1.01 pF to 6.95 pF) gives p = 5.37e-7, q = -9.12e-7 pF and s = 4.00e-7 pF^2, and reproduces each point within 0.2 dB. From it:

- The floor as C grows is the drain-charge path alone, sqrt(p) = 7.3e-4 of the carrier, or 62.7 dBc at tt. No amount of decoupling reaches 70 dBc on that side.
- The third harmonic is least at C = -2s/q = 0.88 pF, where the fit leaves 77.6 dBc.

The decoupling is sized at 1.01 pF a line, six MIMs of 30 um by 2.6 um, the measured point nearest the fitted optimum. There the third harmonic is down to 76.0 dBc at tt. At ss_cold the largest bin is then the second harmonic (70.3 dBc at 1.01 pF, 69.3 dBc at 1.41 pF), which the decoupling barely moves, so it is the next mechanism to find. The even order points to a difference between the outp and outn sides of the switching, such as the out-switch gate timing or the two outputs' wiring, but no run has separated it yet. The residual at every corner on this layout is in the README, from the CI run.

Sizing at the cancellation point relies on two paths that track each other over the corners. The sweep holds it at tt and ss_cold, and the CI run holds the residual row (at least 60 dBc) at every corner.

## With driver_bank extracted

The sweeps ran with driver_bank as a schematic. CI's whole-circuit benches now simulate its extraction (README, Run times), and sine runs with it, each a `signoff sim` of the same bench, read:

| Bank layout | C (pF) | Corner | residual_dbc, bin | The same with the bank's schematic |
|---|---|---|---|---|
| third | 1.01 | tt | 67.67, 21 | 75.97, 21 (sweep) |
| third | 1.01 | ss_cold | 60.62, 14 | 70.30, 14 (sweep) |
| third | 1.01 | ff_hot | 67.87, 21 | not run |
| third | 0.70 | tt | 68.03, 14 | 77.86, 14 (sweep) |
| third | 2.10 | tt | 63.25, 21 | 67.21, 21 (sweep) |
| second | 1.01 | tt | 61.05, 21 | 75.18, 14 |

The bank's own wiring moves both harmonics. Its gate edges are 2 to 2.5 times slower than on the schematic (doc/layout.md, driver_bank), which changes the charge that each switching cell draws while its switches cross, and so the balance of the two paths at bin 21. The third layout, with less coupling between gp and gn, gave 6.6 dB more than the second at tt. The second harmonic rises as well, most at ss_cold, where it sets the residual at 60.62 dBc, 0.62 dB above the row's 60 dBc. In the third layout gn and off_s run on metal3 and gp and on_s on metal2, so the two out switches of a cell are driven through different wiring, and a difference between the outp and outn sides is what an even order points to. A bank whose gp and gn paths are drawn alike, and a decoupling sweep on the extracted bank, are the next steps. Neither has been run.

## Earlier runs

Sine at tt on the extracted core of earlier versions, one run each, with bypass off and chgtol 1e-12. Only the change named differs from the first row.

| Change | residual_dbc | residual_rms_lsb |
|---|---|---|
| none (bias decoupling 0.21 pF on each line, as first drawn) | 61.3 | 0.080 |
| 2 pF more on each output (output pole 2 times slower) | 61.4 | 0.079 |
| 10 fF more on every cascode drain | 62.7 | 0.071 |
| 100 pF bench capacitors on vbn and vbc | 64.0 | 0.061 |
| bias decoupling drawn at 2.1 pF, as it was sized | 68.4 | 0.042 |

- The output pole does not matter: doubling the pad load moved the residual by 0.1 dB.
- The bench capacitors of 100 pF also slowed the bias so much (vbc settles with 2 us) that it was still drifting during the record. That run's spectrum is not clean, and it is read only as a direction.

Extraction made the bias path stronger. The drawn core couples every cascode drain to vbc (14.8 fF over the 65 drains) and every source node to vbc and vbn (11.5 fF and 23.5 fF), so the kick reaches the bias lines directly as well as through the devices. That is the likely reason why the residual of the first version fell from 68.7 dBc on the schematic to 63.6 dBc on the extracted core (both with bypass on and chgtol at its default), before the decoupling was mended.
