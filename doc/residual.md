# What the sine's residual shows

At every corner the sine's SFDR sits on the quantization floor of its 64 codes (55.83 dBc for an ideal zero-order hold), so it cannot tell how much the analog part adds. The sine bench therefore also prints the residual: the differential output less the ideal zero-order hold of the same codes, matched in gain and delay at the carrier (doc/measurements.md). Its largest bin below fs/2 is the figure of the project row residual, at least 60 dBc at every corner.

In every run listed here the largest bin is the third harmonic (bin 21, 32.8 MHz), 13 dB or more above every other bin, so one mechanism dominates.

## Mechanism

The cells share two bias lines, vbn on the source gates and vbc on the cascode gates. When a cell moves from outn to outp, its cascode drain moves by the differential output v, and through the gate-drain capacitance of the cascode (and, one step removed, through the source node and the sources' gate-drain capacitance) it pushes charge onto vbc and vbn. The cells that move from outp to outn push the opposite charge, so the kick of one sample is proportional to the signed change of the code times v. For the sine that is sin(wt) cos(wt), a component at twice the signal frequency. The bias lines pass it on to the current of every cell that is on, and a gain modulation at 2f on a signal at f puts the third harmonic into the differential output.

A second, smaller path has the same signature. Each switching cell also draws the charge of its own drain node, about 9 fF on the extracted core, from the output it joins, which is proportional to v times the number of cells that switch.

## Runs that show it

Sine at tt on the extracted core, one run each, with bypass off and chgtol 1e-12 (the faster of the settings compared in doc/run_time.md). Only the change named differs from the first row.

| Change | residual_dbc | residual_rms_lsb |
|---|---|---|
| none (bias decoupling 0.21 pF on each line, as first drawn) | 61.3 | 0.080 |
| 2 pF more on each output (output pole 2 times slower) | 61.4 | 0.079 |
| 10 fF more on every cascode drain | 62.7 | 0.071 |
| 100 pF bench capacitors on vbn and vbc | 64.0 | 0.061 |
| bias decoupling drawn at 2.1 pF, as it was sized | 68.4 | 0.042 |

- The output pole does not matter: doubling the pad load moved the residual by 0.1 dB.
- More drain capacitance moved it the other way from the bias path, by 1.4 dB. The drain charge and the bias kick reach the output with opposite signs at tt, and the bias kick is the larger.
- The bench capacitors of 100 pF hold the lines, but they also slow the bias so much (vbc settles with 2 us) that it is still drifting during the record. That run's spectrum is not clean, and it is read only as a direction.
- The decoupling that bias_gen was meant to have from the start, 2.1 pF on each line instead of the 0.21 pF that a 10 um square of MIM gives, raised the residual by 7.1 dB and halved its rms. doc/design_notes.md keeps that failure.

Extraction made the bias path stronger. The drawn core couples every cascode drain to vbc (14.8 fF over the 65 drains) and every source node to vbc and vbn (11.5 fF and 23.5 fF), in build/extracted/array_core.spice, so the kick reaches the bias lines directly as well as through the devices. That is the likely reason why the residual of the first version fell from 68.7 dBc on the schematic to 63.6 dBc on the extracted core (both with bypass on and chgtol at its default), before the decoupling was mended. The two runs also differ in the line wiring (0.3 pF estimated on the schematic, about 0.13 pF extracted and estimated), which the pad experiment above shows to matter little, and no run separated the two causes further.
