# Unit current mismatch

Each unary cell of array_core is a source of two halves, each W 2 um and L 0.7 um (WL 2.8 um2 a unit), under a W 4 um, L 0.5 um cascode. The halves are placed point-symmetric about the centre of the source array (doc/layout.md). The Verso-steer architecture (section Budgets) aims at a unit current sigma of about 2%, and the Design review of the architecture (finding 7) asks that the kit's size factor be included in the sizing.

The kit draws a Vt offset for every nfet_01v8 instance, with a sigma of 3.356 mV um over sqrt(WL) multiplied by a size factor that depends on W and L. For a half of W 2 um and L 0.7 um the factor is 1.22, so one half has a sigma of 3.47 mV and the two halves together have 2.46 mV. At the typical operating point the source runs at gm/I near 8.4 per volt (Vds 0.33 V, Vdsat 0.19 V), which gives an expected current sigma of 2.1%. The kit models no current-factor mismatch, and the cascode adds almost nothing because it only moves the source's drain.

## Testbench

benches/unit_mismatch.sp holds bias_gen and array_core as they sit in dac_top, with every switch gate at vdda so that each drain carries its own cell alone. signoff simulates the extraction of array_core, since signoff/verso_steer.toml carries its layout key:

- A bench reference of 31.25 uA (an ideal current source from vdda with 10 Mohm in parallel) feeds iref, and vdda is the corner's supply.
- The 65 drains are held at 1.6 V, the level the switches leave them at in operation. One voltage source sets the level, and a zero-volt source on each drain reads its current.
- The deck puts 0.2 pF of wiring on vbn and on vbc, which an operating point does not see.

The deck uses an operating point, which is enough because nothing in the circuit latches. It prints the 65 drain currents and the mismatch switch to unit_cells.txt, and benches/post_unit_mismatch.py computes the figures from the 63 unary currents and the two binary ones (the Measurements note, section Unit cells).

| Figure | Meaning |
|---|---|
| sigma_pct | sample standard deviation (n - 1) of the 63 unary currents over their mean, % |
| mean_ua | mean unary current, uA |
| spread_pct | largest minus smallest unary current over the mean, % |
| lsb1_units | current of the 1-LSB cell (d63) over the unary mean, expected 0.25 |
| lsb2_units | current of the 2-LSB cell (d64) over the unary mean, expected 0.5 |

The formulas are tested in tests/test_blocks.py on written current lists: 31 cells 2% above the unit, 31 below and one on it, in a shuffled order, must read sigma_pct = 2 (1.984 with n in place of n - 1) and spread_pct = 4.

## Mismatch runs

The row unit_current_sigma holds sigma_pct at 2.5% or less in each of three fixed-seed samples at the typical corner. In a sampled run the kit's switch MC_MM_SWITCH is 1, and every source half, cascode and bias device draws its own offset (the array uses separate instances, never `m`). The bias devices shift the whole array from run to run, so the mean moves by a few percent while sigma and spread come from the cells alone. Note that the post script reads MC_MM_SWITCH and, when it is 1 while the unary currents are all equal, fails without printing sigma_pct. The row then fails on a missing figure instead of passing on a zero.

Extracted core, from the row unit_current_sigma in the run of `make test` on this version (`.ci/run` on a clean clone; signoff/verso_steer.toml simulates the extraction of array_core):

| Sample (seed) | sigma_pct | mean_ua | spread_pct | lsb1_units | lsb2_units |
|---|---|---|---|---|---|
| 1 | 1.945 | 32.44 | 9.89 | 0.240 | 0.510 |
| 2 | 1.786 | 31.21 | 8.65 | 0.249 | 0.517 |
| 3 | 1.850 | 31.75 | 7.77 | 0.258 | 0.514 |

The three sigmas lie a little below the expected 2.1%. With 63 cells a single sample's sigma scatters by about 9% of its value, so three samples confirm the sizing but pin their mean down only to about 5% of its value. Each run's deck sets MC_MM_SWITCH to 1 and its own seed (1, 2 and 3), and in sample 1 the 63 unary currents all differ (30.66 uA to 33.86 uA).

The same seeds gave 2.169%, 2.154% and 1.917% on the schematic core in an earlier run of this bench. The draws differ, because the extracted netlist lists the devices in another order and the kit draws an offset per instance in the order that ngspice meets them, so the two sets are different samples of the same spread, not the same dies.

## Corners without mismatch

Extracted core, `signoff sim signoff/verso_steer.toml unit_mismatch --corner tt,ss_cold,ff_hot --samples 0` on this version (the schematic core gave the same figures to the digits shown, but 31.42 uA at ff_hot):

| Corner | mean_ua | lsb1_units | lsb2_units |
|---|---|---|---|
| tt | 31.37 | 0.251 | 0.499 |
| ss_cold | 31.33 | 0.254 | 0.499 |
| ff_hot | 31.41 | 0.248 | 0.499 |

The unary mean stays within 0.6% of the reference at every corner, and the 2-LSB cell is half a unit to 0.3%. The 1-LSB cell is two series sources of W 2.17 um and L 0.7 um. A single source of W 1 um carried only 0.91 LSB at tt, 0.82 LSB at ss_cold and 0.98 LSB at ff_hot, because the kit's narrow-width terms and its larger size factor (which also scales the corner's Vt shift) lower the current of a narrow device. Calibration ranks only the unary cells, and no row judges lsb1_units yet.
