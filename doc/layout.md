# array_core layout

array_core is drawn by layout/array_core.tcl, one Magic script that places the kit's nfet_01v8 and pfet_01v8 generator cells and wires them with straight tracks, all from loops over the cell index. `make layout` runs it and writes build/gds/array_core.gds in the same Magic run. The block is checked by `signoff run signoff/array_core.toml` (KLayout and Magic DRC, LVS against cells/array_core.spice, C extraction). `make layout-png` draws the figure below from the GDS with scripts/plot_layout.py.

![array_core layout](array_core_layout.png)

## Floorplan

The block has one column a cell, 3 um wide, for cells 0 to 64 from left to right, and one more column of dummies at each end. From the bottom up it holds:

| Band | Height (um) | Contents |
|---|---|---|
| sources | 14.2 | bottom dummy row, lower source row, upper source row, top dummy row, three ptap rails |
| ns channel | 23.4 | 64 horizontal metal1 tracks at 0.36 um pitch |
| cascodes | 5.7 | ptap rail, 65 cascodes with their tops aligned, vbc strap |
| switches | 8.1 | one n-well with an ntap rail at each edge and four rows of switches |
| gate ports | 0.5 | metal2 gate lines up to the top edge |

Half a of unary cell k (xsa{k}) sits in column k of the upper source row. Half b (xsb{k}) sits in column 64-k of the lower row, turned by 180 degrees. The four positions left over are filled point-symmetrically: xs63a in the upper row at column 63 and xs63b in the lower row at column 1, the 2-LSB half xs64 in the upper row at column 64, and a dummy in the lower row at column 0. The cascode of cell k is in column k, right above the channel.

Each column carries its own vertical metal2 stubs, so no track is shared between cells:

- Stub A joins the drain of the upper half to the source of the cascode and drops a via on track k.
- Stub B rises from the drain of the lower half to the track of its cell (track 63, nx63, for xs63b).
- Stub C, in column 63 only, takes the source of xs63a to track 63.

Track k runs from column k to column 64-k. Every span contains the centre column, so the 64 tracks (ns0 to ns62 and nx63) cannot share rows, and the channel is as tall as 64 pitches.

The drain d{k} leaves the cascode of cell k on a metal2 line that runs straight up through the four switch rows. The rows hold, from the top, the outp, outn, cala and calb switches of every cell, each pfet lying on its side with its drain strip under the d{k} line and its source stacked up to a 1 um metal3 line (outp, outn, cala or calb) that runs the full width over its row. The outp and outn switches have their gate contacts on the right and the cal switches on the left, and the outn and calb rows are shifted by 0.45 um. With that, the four metal2 gate lines of a column (gp, gn, ga, gb) run up to the top edge without crossing a landing, and each ends there as a port. The cal gates of cells 63 and 64 end on the upper ntap rail instead, since the schematic ties them to vdda.

## Supplies, straps and taps

- vss is a grid of metal1 rails over ptap strips (below the bottom dummies, between the two source rows, above the top dummies and under the cascodes), metal1 ptap columns at both block edges, and 65 metal2 lines on the column boundaries from the bottom rail to the cascode rail.
- vbn runs on two metal1 straps over the gate contacts of the upper and lower source rows, joined by a metal2 jumper right of column 64. The straps sit on the contacts of the 2.17 um devices, which lie 0.085 um further out than the others.
- vbc runs on one metal1 strap over the cascode gate contacts.
- vdda is the n-well, tied by ntap rails above and below the switch rows and joined at both ends in metal1.

Every source half lies within 0.4 um of the ptap between the source rows, and the dummies within 0.9 um of the outer rails. The farthest nfet diffusion from a ptap is the top of a cascode, 4.4 um above its rail. No pfet diffusion is more than 2.9 um from an ntap.

The dummy ring holds 139 nfets of the source-half size: 67 above the sources, 67 below, two at each end of the source rows and the spare lower position. Every terminal of a dummy is on vss. LVS drops them as shorted devices, and the generated schematic holds the same 139.

## Bias decoupling

The decoupling of vbn and vbc is part of the core: six cap_mim_m3_1 of 30 um by 2.6 um a line, 1.01 pF on each line, sized from the residual sweep in doc/residual.md. They lie in two rows over the source band, vbn below and vbc above, at a pitch of 33 um, which keeps every capm 1.34 um from the neighbouring bottom plate (capm.11). The MIM layers are free there, since the core wires in metal1 to metal3 and uses metal3 only over the switch row.

- The bottom plates (metal3) are vss. Each capacitor's bottom-plate strip is joined across the 3.4 um gap between the rows on metal4, and a via stack in the middle of the gap drops it to the nearest vss metal2 line. The gap keeps every stack 1.34 um from capm.
- The top plates of a row join on a metal4 bus along its outer edge. vbn's bus reaches the metal2 jumper of the vbn straps right of column 64 through a via stack, and vbc's bus reaches the vbc strap, which runs on past the last cascode to a stack of its own.

The plates cover the bottom dummy row and parts of both source rows, evenly along the rows except for a 0.6 um gap every 33 um.

## Matching

The upper half of cell k is centred at (x_k + 0.295, y_up) and its lower half at (x_(64-k) - 0.295, y_low), with x_k = 4.8 + 3k um. The two centres always average to (100.8, 7.1) um, the centre of the source array, for every k and for the pair xs63a and xs63b. A parameter with a linear gradient over the array, p = p0 + g_x x + g_y y, therefore averages to p0 + g_x 100.8 + g_y 7.1 in every cell, and the gradient leaves no error between cells. Because the lower half is rotated, the two halves also have opposite orientations, which cancels first-order effects of the drain-to-source direction. The dummy ring gives every half the same neighbourhood of poly and diffusion at the row ends.

The point symmetry does not cancel curvature (a quadratic gradient), and the 2-LSB cell, which has one half only, sits about 96 um right of the centre and 1.6 um above it. For the unary cells a residual of either kind is left to the calibration, which ranks them by their measured current.

## Area and extracted capacitance

The block is 201.7 um wide and 52.0 um high, and signoff reports array_core.area_um2 = 10,483 um2 (its bounding box, including the implant overhang at the edges). The ns channel takes 45% of the area, the source band 27%, the switch n-well 16% and the cascode band 11%. The gate area of all 732 devices is 542 um2 (dummies included), about 5% of the block.

The capacitances below are wiring only, summed over every capacitor on the net (to vss and coupling to other nets) in build/extracted/array_core.spice, which `signoff extract signoff/array_core.toml array_core` wrote from the GDS of this version. Junction and gate capacitance of the devices comes from the models.

| Net | Extracted wiring capacitance (fF) |
|---|---|
| outp | 79.8 |
| outn | 80.4 |
| cala | 79.1 |
| calb | 71.1 |
| d5 | 3.8 (every d{k} lies between 3.2 and 3.8) |
| ns{k} | 10.9 (ns32) to 51.9 (ns62) |
| vbn | 201.4, besides its 1.01 pF of MIM |
| vbc | 137.0, besides its 1.01 pF of MIM |

Each output line carries about 25 fF to the 65 drains and 15 fF to each neighbouring line. The ns tracks differ by their length. By hand, the cascode's transconductance of about 0.4 mS against 51 fF of wiring and some 13 fF of device capacitance puts the ns pole near 1 GHz, far above the 100 MS/s update.

## Sign-off runs

In the last `.ci/run` of this version (clean clone, two cores), `signoff run signoff/array_core.toml` ended SIGNOFF PASS. DRC took 9.6 s (KLayout deck and Magic's full rules, no violation), LVS 5.2 s (605 devices, the twelve decoupling MIMs among them, and 329 ports match, the dummies dropped) and extraction 5.0 s, which reported 2,395 fF of wiring in the block and an area of 10,483 um2.

The configuration's one row, core_settle (benches/core_settle.sp on the extracted core: every gate driven from two bench sources with a real source impedance, code 0 to 255 and back, 50 ohm and 2 pF a side), read, in ns:

| Corner | settle_up_ns | settle_down_ns | settle_ns (at most 1.5) |
|---|---|---|---|
| tt | 0.807 | 0.836 | 0.836 |
| ss_cold | 0.850 | 0.866 | 0.866 |
| ff_hot | 0.758 | 0.819 | 0.819 |

The planted layout fault, tests/faults/array_core_drain_open.patch, stops the drain track of cell 17 below its switch quad. The same run plants it in a copy, rebuilds with `make layout` and catches it by LVS in 11 s (port d17 lacks four pfet source/drain terminals). Applied by hand to a copy of the project, it fails `signoff extract` the same way.

# comparator layout

The comparator is drawn by layout/comparator.tcl, a second short Magic script from the kit's device generators, with no router: every transistor is one finger from the nfet_01v8 or pfet_01v8 generator, and the resistors and capacitors come from the res_high_po and cap_mim_m3_1 generators. `make layout` writes build/gds/comparator.gds, and signoff/comparator.toml signs it off (doc/comparator.md has its row and figures). `make layout-png` draws the figure below.

![comparator layout](comparator_layout.png)

## Floorplan

The block is 73.0 um wide and 154.5 um high, and it is mirror-symmetric about its vertical axis (x = 0 in the script) except for the clock buffer at the left end of the latch rows and the NAND latch at their right end. From the bottom up:

| Band | y (um) | Contents |
|---|---|---|
| latch | 0 to 32.9 | vdda and vss rings, one row of nfets and one of pfets (in one n-well), each with a channel of metal2 rows below it for sources and drains and one above it for gates |
| preamp pair | 32.9 to 44.3 | one row of 16 pair fingers, the tail, two dummy fingers and four ptaps, between a source and drain channel and a gate channel |
| capacitors | 45.5 to 59.9 | xpc1 (prep) left of the axis, xpc2 (pren) right of it, 7.3 um apart |
| resistors | 61.4 to 152.4 | from the left: dummy, the two halves of xpr2, dummy, xra, xrb, dummy, the two halves of xpr1, dummy |
| top | 152.4 to 154.5 | vdda star, vss and vdda rings |

Each device drops its source and drain strips in metal1 to its own metal2 row in the channel below its row and raises its gate to a row of the channel above. A net that reaches more than one channel joins on a vertical metal3 spine. A net of the left half and its mirrored twin (dp and dn, xn and xp, yn and yp, latn and latp) share a row on opposite sides of the axis, and their spines lie at mirrored x. The script stops with an error when two nets of one row overlap or two spines come closer than 0.7 um.

The preamp loads are res_high_po_1p41 of 160 um, each drawn as two 80 um halves joined in metal1 at the bottom, which LVS merges in series. The cal loads are single 86.4 um stripes of res_high_po_2p85.

## Matching

- The cal loads xra and xrb are the two middle stripes of their group, with a dummy stripe of the same size at both ends. cala and calb leave the bottom of their stripes on metal3 lines at x = -2.125 um and 2.125 um that run straight down between the capacitors to the pair's gate rows. Both lines end at the same height, so the routes are mirror images of equal length.
- The preamp pair is one row of fingers in the order ABBAABBA T ABBAABBA (A a finger of xpm1, B of xpm2, T the tail xpm3), with one dummy finger at each end and the ptaps placed symmetrically. Each device therefore has its centroid on the tail, and a linear gradient along the row leaves no difference between them.
- The preamp loads lie beside the cal loads in the same band, xpr2 left and xpr1 right, each with its two halves side by side and a dummy outside. The band-limit capacitors are mirror images except the bottom-plate strap that the generator puts on the right of each.
- The StrongARM, its output buffers and their wiring are mirror images about the axis. The latch tail xsm0 sits on the axis, with the four fingers of xsm1 on its left and those of xsm2 on its right, then xsm3 and xsm4.
- The rows of xp and xn cross the axis, so each has a vss shield row on its far side, and the clock (clki) and the NAND-latch inputs (latn, latp) run on rows that span the same width on both sides, so every spine of xp, xn, dp and dn crosses them alike.
- prep and pren have two spines each. The outer one (x = -21.1 um and 21.1 um) joins the load, the capacitor's top plate and the pair's drain row. The inner one (x = -6.6 um and 6.6 um) takes the output from the drain row down to the latch's gate row, so the preamp outputs never pass the clock buffer or the NAND latch, the two parts of the block that are not mirrored.

## Supplies, star points and taps

C extraction does not show resistance, so the supply wiring of the loads and the preamp is drawn as a star (design review, round four, case 5):

- vdda reaches the four load resistors from one point on the axis above the resistor band. Separate metal2 branches go to the tops of xra and xrb and to the tops of the vdda halves of xpr1 and xpr2, and the point has one connection, straight up, to the vdda ring.
- vss of the preamp (the tail source and the bottom plates of both capacitors) meets on one short metal2 row under the pair, which reaches the ptap ring through a single metal3 spine on the axis.

The ptap ring with metal1 runs round the block 1.0 um inside its edge, and a metal2 vdda ring runs outside it. The latch's vss row and the dummy rows end on the ptap ring, and the pfets' vdda row and the vdda star end on the vdda ring. The latch rows carry their own ptaps and ntaps, and four ptaps in the pair row keep every nfet within 15 um of a tap (LU.2).

## Area and extracted capacitance

signoff reports comparator.area_um2 = 11,278 um2 and 370.5 fF of wiring in build/extracted/comparator.spice, which `signoff extract signoff/comparator.toml comparator` wrote from the GDS of this version. The sums below are over every capacitor on the net (to vss and coupling to other nets):

| Net | Extracted wiring capacitance (fF) |
|---|---|
| xp, xn | 17.53, 17.48 |
| dp, dn | 11.30, 11.29 |
| yp, yn | 9.74, 9.78 |
| prep, pren | 57.1, 59.5 |
| cala, calb | 28.1, 25.4 |
| latp, latn | 18.1, 18.4 |

Every coupling between a net of the mirrored part and another net equals that of the mirror image within 0.04 fF, except those of the clock buffer and the NAND latch: clkb couples 0.03 fF to xn and none to xp, and latn couples 0.075 fF to xp against 0.040 fF from latp to xn. cala and calb differ by 2.7 fF on 0.5 pF lines, and prep and pren by 2.4 fF against 0.4 pF of band limit, which moves no DC level. The 57 fF on each preamp output, against the 10 fF that the schematic benches estimated, lowers the preamp bandwidth from 10.0 MHz to 8.8 MHz at tt (doc/comparator.md).

## Sign-off runs

`signoff run signoff/comparator.toml -j 2` on this version ended SIGNOFF PASS. DRC took 4 s (KLayout deck and Magic's full rules, no violation), LVS 1 s (40 devices and 7 ports match, the parallel fingers and series halves merged and the shorted dummies dropped) and extraction 1 s.

The planted layout fault, tests/faults/comparator_drain_open.patch, leaves the drain of one xpm2 finger without its metal1 stub. The same run plants it in a copy, rebuilds with `make layout` and catches it by LVS (19 nfets in the layout against 18). It also plants tests/faults/preamp_load_short.patch, which draws the outer half of xpr2 50 um long and writes xpr2 as 130 um in the schematic, so LVS passes, and comparator_offset catches it at every corner (7.95 mV to 13.14 mV, inside the search's 16 mV range). The two faults took 15 s together. A load of 120 um pushed the offset at ff_hot past the search range, where the run fails with an error, which is no catch.

# clock_buffer layout

clock_buffer is drawn by layout/clock_buffer.tcl from the kit's device generators and signed off alone by signoff/clock_buffer.toml. The block is 23.2 um by 10.3 um (239 um2) and sits above driver_bank at the bank's middle. ck leaves its bottom edge on metal3 on the block's vertical axis, where the bank's ck line is fed.

## Floorplan

The block is a pair of rows in the manner of a standard cell. From the bottom up it holds the vss rail (ptap strip under metal1), a channel of three metal2 tracks, the nfet row, one track between the rows, the pfet row in one n-well, a channel of two tracks and the vddd rail (ntap strip). Each column holds one nfet and the pfet above it, from the left xc2, xl1, xl2, xe1, xk2, xk1, xg2, xg1, xc1, xb1, xb2 and xb3. Sources drop to their rail on metal1, every other terminal reaches its net's track on a metal1 stub, and nets that reach more than one channel join on metal3 spines.

- The last two stages are folded so that no finger is wider than 1.68 um (xb3p 10 fingers of 1.6 um, xb3n 8 of 1 um, xb2p 4 of 1.25 um, xb2n 2 of 1.25 um). LVS merges the fingers, so the schematic keeps its single devices.
- The latch's series pairs (xl1 with xl2, xk2 with xk1) sit in separate diffusions 1.0 um apart, and a metal1 bar joins their middle strips, so la, lb, ka and kb have no track at all. A shared diffusion at one strip pitch would put a gate contact 0.2 um from the neighbour's poly, under the 0.21 um of poly.2.
- xe1 sits between the two latch pairs, so lat and enl never run side by side, and the clk inverter xc1 sits beside the gate, away from the latch.

| Port | Layer | Place |
|---|---|---|
| ck | metal3 | bottom edge, on the axis |
| clk | metal3 | top edge, between xg1 and xc1 |
| clk_en | metal3 | top edge, over the xl1 pair |
| vddd | metal1 | top rail |
| vss | metal1 | bottom rail |

The block has no matched devices. What it needs is little wiring on the latch path: the extraction gives lat 1.77 fF, enl 3.85 fF, la 0.46 fF, lb, ka and kb under 0.3 fF, and 0.28 fF between lat and enl, out of 55.9 fF in the block.

## Sign-off

`signoff run signoff/clock_buffer.toml` runs DRC (KLayout and Magic), LVS, C extraction and the clock_gate bench on the extracted block at the three corners. The bench loads ck with one latch driver and 0.6 pF for the other 64 drivers and the wire. Two planted faults are caught: the gate's enable input cut from the latch output in the layout (LVS), and the latch's clock phases exchanged in the schematic and the layout alike (clock_gate_pulse). The figures are in the README.

With the extraction the ck delay from the rising clk edge grows from 0.370 ns to 0.450 ns at tt (0.478 ns to 0.593 ns at ss_cold). The latch also samples clk_en earlier: in plain ngspice runs of signoff's ss_cold deck of the extracted block, moving only the start of the clk_en fall, the gated period stayed clean with the ramp starting 0.30 ns before the clk midpoint (the bench's case), showed a 0.36 V glitch at 0.28 ns and a 0.52 V runt, a fault, at 0.265 ns. The schematic samples 0.15 ns to 0.2 ns before the midpoint. The controller holds clk_en still from 0.3 ns before the rising edge, so about 0.03 ns of setup margin is left at ss_cold on the extracted block.

# bias_gen layout

bias_gen is drawn by layout/bias_gen.tcl from the kit's device generators and signed off alone by signoff/bias_gen.toml. The block is 16.0 um by 34.2 um (547 um2). The decoupling of vbn and vbc is not part of it: array_core holds it over its source band, and bias_gen keeps what must sit beside the reference, the vbc filter resistor xrf among it.

## Floorplan

From the bottom up the block holds a channel of metal2 tracks (vss, nsrc, nmir and the single drains of xtail, xcas and xmirc), the nmos row, a channel for vbn, vbc, iref, vtail, npd and vdda, the lvt pmos row (xpd and xpo, one finger each) in one n-well with a full-height ntap strip at each end, and a channel for the mirror gates. The nmos row reads, from the left, ptap, xtail, xsrc_a, xcas, xsrc_b, xmir_a, xmirc, xmir_b, ptap. xrc and xrf (res_high_po, 0.35 um wide) stand upright right of the pmos row on the substrate, with a ptap strip along the right edge. Nets that reach more than one channel join on metal3 spines, and no spine runs over a resistor body.

| Port | Layer | Place |
|---|---|---|
| iref | metal2 | iref track, between xcas and xrc |
| vbn | metal3 | spine right of xrc |
| vbc | metal3 | spine right of xrf |
| vtail | metal2 | vtail track |
| vdda | metal2 | vdda track |
| vss | metal2 | vss track |

## Matching

- xcas, xsrc_a and xsrc_b have the sizes and the orientation of array_core's cascode and source halves (nfet 4/0.5 and 2/0.7, the generator's default orientation), so the reference stack copies the unit.
- The two halves of each branch sit either side of its cascode (xsrc_a and xsrc_b around xcas, xmir_a and xmir_b around xmirc), which keeps the shared drain track short. The row has no dummies.
- xpd and xpo lie side by side in one well with their sources adjacent.

## Sign-off

`signoff run signoff/bias_gen.toml` runs DRC, LVS (11 devices, 6 ports), C extraction (54.0 fF of wiring) and two benches on the extracted block at the three corners. bias applies a 10% iref step with the array's load on vbn and vbc (benches/bias_load.inc, which scripts/gen_array_netlists.py writes from array_core's decoupling and an estimate of the gates). bias_tail drives a copy of the preamp tail from vtail, its drain on a copy of the preamp pair and loads with both gates on one unit's cal load, so the drain follows the pair at every corner (0.58 V at ss_cold to 0.88 V at ff_hot). The planted fault leaves the iref end of xrf open and is caught by LVS.

In the whole-circuit configuration, extraction renames bias_gen's devices. The tail-branch margin of comp_preamp is therefore read from copies of the six branch devices in the bench, each driven at its four terminals by unity-gain sources from bias_gen's nets, so it reads the same on the schematic and on the extraction (on the schematic at tt the copies and direct probes agreed to all printed digits).

The vbc filter's noise, from a .noise run of the extracted block at tt with 2.1 pF of MIM and 0.9 pF of gate load on vbc (1 Hz to 1 GHz, not a row), is 28.5 uV rms of the 80.6 uV rms total at vbc, 18.6 nV/rtHz, all thermal. The 1/f noise of the source halves dominates the total.

# driver_bank layout

driver_bank holds the 65 latch drivers that steer array_core's switches. Its schematic, cells/driver_bank.spice, is a flat leaf written by scripts/gen_array_netlists.py: latch_driver's 36 devices expanded 65 times with their sizes read from cells/latch_driver.spice (device names xdrv{k}_{device}, inner nets drv{k}_{net}), and no estimated wiring. Drivers 63 and 64 have sa and sb on vss and their cal outputs left open. layout/driver_bank.tcl draws it, and signoff/driver_bank.toml signs it off alone (DRC, LVS, C extraction and two rows on the extracted bank).

## Floorplan

The bank is 201.6 um wide, as wide as array_core, and 47.1 um high (9,499 um2). Column c holds driver c and is centred at x = 4.8 + 3c um, array_core's pitch. The column is drawn by one procedure and stepped 65 times, so the same device of every column lies in one row across the bank.

Every device lies on its side. Its source and drain are metal1 strips running along the row above and below its gate line, and its gate contact sits right or left of the diffusion. A strip can reach any track on the far side from the gate contact, and the gate reaches tracks on its own side. Facing strips of one net in neighbouring rows are joined in metal1 (fm, gm, ns1, xp and xn never leave their pair of rows). A strip on vddd or vss joins a metal1 rail that runs the width of the bank.

The rows, from the top, form six well bands:

| Band | Well | Rows (gate line, um from the bottom edge) |
|---|---|---|
| master p | n-well | xm1p 44.72, ntap, xfmp1, xfmp2, xtmp 41.01 |
| master and slave n | substrate | xtmn 39.68, xfmn2, xfmn1, xm1n, xtsn2, xk1n, ptap, xk2n, xtsn1, xm2n, xckn 29.27 |
| slave and pull-up p | n-well | xckp 27.94, xm2p, xtsp1, xk2p, ntap, xk1p, xtsp2, xgn1, xgn2, xgp2, xgp1 16.83 |
| pull-down n | substrate | xgn3 15.42, xgn4, ptap, xgp4, xgp3, xs2n, xbn 9.71 |
| select p | n-well | xbp 8.38, ntap, xs1p, xs2p, xap 4.59 |
| select n | substrate | xan 3.26, ptap, xs1n 1.55, ptap |

Each net that leaves its pair of rows has one vertical track in every column, at a fixed offset from the column centre:

| Net | Layer | Offset (um) |
|---|---|---|
| gb, ck landings | metal2 | -1.27 |
| on (upper part), on_s, ga (lower part) | metal2 | -0.82 |
| m (upper part), off_s landings | metal2 | -0.41 |
| mb (upper part), nsel | metal2 | 0 |
| m2, sb landings | metal2 | +0.41 |
| ckb (upper part), gp | metal2 | +0.82 |
| gn landings, gn port stub | metal2 | +1.27 |
| ck drop | metal3 | -1.27 |
| off_s | metal3 | -0.41 |
| gn | metal3 | +1.27 |
| sa, sb | metal4 | -0.41, +0.41 |

Nets that share an offset occupy different heights. gn and off_s run on metal3 and come down to metal2 only at their landings, so that neither runs beside the net that switches against it (gp beside gn, on_s beside off_s). gn drops back to metal2 0.35 um above the bottom edge for its port. The row order, the side of each gate contact and the tracks were chosen together so that every strip and gate reaches its track. With one device a row the worst cut has five metal2 nets, plus ck on metal3 and sa and sb on metal4, which pass many rows and land only at their gates.

ck runs on a 1 um metal3 line along the top edge and drops in each column on its own metal3 track to its six gates. The gate lines gp, gn, ga and gb leave the bottom edge on metal2, 0.2 um wide, at x_c + 0.82, x_c + 1.27, x_c - 0.82 and x_c - 1.27, where array_core's gate ports leave its top edge, so the two blocks abut and the lines meet straight. on, sa and sb enter on metal2 at the top edge. sa and sb pass under the ck line and rise to metal4 below it.

| Port | Layer | Where |
|---|---|---|
| ck | metal3 | top edge, x = 100.8 um |
| on0 to on64 | metal2 | top edge, x_c - 0.82 |
| sa0 to sa62, sb0 to sb62 | metal2 | top edge, x_c - 0.41 and x_c + 0.41 |
| gp0 to gp64, gn0 to gn64 | metal2 | bottom edge, x_c + 0.82 and x_c + 1.27 (gn from metal3 through a via2 at y = 0.35 um) |
| ga0 to ga62, gb0 to gb62 | metal2 | bottom edge, x_c - 0.82 and x_c - 1.27 |
| vddd, vss | metal2 | supply straps at the left end |

Columns 63 and 64 have no ga or gb lines and no sa or sb ports. Their sa and sb tracks end in a metal2 stub on the bottom ptap row, and their cal outputs stay on the joined strips of xap and xan (xbn and xbp).

## Matching

Every column is the same drawing stepped at 3 um, so every driver sees the same devices and the same wiring, and its four gate lines have the same length as those of every other column. The end columns differ only in their neighbours (column 64's gn line has no gb line beside it, and it reads the highest crossing). ck is fed at the middle of its line, so its delay to the two ends is alike. Extraction is capacitance only and ck is one node in it, so no bench can show the skew along the line. By hand, metal3 of about 0.05 ohm/sq gives about 5 ohm along the 100 um from the middle to an end of the 1 um line, and with half of ck's 406 fF of wiring spread along it the delay to an end is about 1 ps.

## Supplies and taps

- Every supply strip joins a full-width metal1 rail. Neighbouring rows that face each other with one supply share one wide rail, and six of those pairs hold a tap row between them (an ntap in each n-well band, a ptap in each substrate band), with one more ptap row along the bottom edge.
- vddd and vss are joined by metal2 straps at both ends of the bank (x = 0.9 and 2.0 um from each end), landing on every rail and tap row of their net.
- No diffusion is more than 7 um from a tap row of its well (xgp1, 6.90 um below the ntap row of its band).
- The rails are 0.26 um wide and fed only from the two ends, so the resistance to the middle column is of the order of 50 ohm on a single rail (0.125 ohm/sq, 100 um by 0.26 um); the tap rows carry more. Extraction is C only, so this drop is not simulated.

## Area and extracted capacitance

build/extracted/driver_bank.spice, written by `signoff extract signoff/driver_bank.toml driver_bank` from this layout, holds 2,340 devices and 14,678 capacitors, 3,920 fF of wiring in all. signoff offers no setting that drops small couplings from its extraction (no coupling threshold among the keys of an analog configuration), so every coupling is kept. The second layout (gn and off_s on metal2) is given beside it.

| Net | Extracted wiring (fF) | Second layout (fF) | Estimate in the old hierarchical schematic |
|---|---|---|---|
| ck | 406 | 338 | 200 |
| gp{k} | 4.4 to 4.5 | 4.7 to 4.9 | 1 |
| gn{k} | 4.2 to 4.8 | 4.4 to 5.1 | 1 |
| ga{k}, gb{k} | 1.4 to 2.6 | 1.3 to 2.6 | 1 |
| sa{k}, sb{k} | 9.0 to 9.8 | 8.6 to 9.3 | none |
| drv{k}_mb | 7.4 to 7.6 | 7.6 to 7.7 | none |
| drv{k}_on_s, drv{k}_off_s | 6.7 to 7.2 | 6.9 to 7.3 | none |

The couplings between nets that switch against each other fell, from 1.68 to 0.54 fF between gp and gn of a column and from 2.23 to 0.93 fF between on_s and off_s. off_s on metal3 now runs 0.86 um from the ck drop and couples to it by 1.65 fF, which brought ck from 338 to 406 fF.

## Bench

benches/driver_bank.sp drives the bank alone. clock_buffer (schematic) drives ck from bench clk edges at 100 MHz through 50 ohm, with clk_en high. A resistor cannot stand in for it: 300 ohm into 0.6 pF matches the buffer's 0.40 ns rise at tt but gives a 0.40 ns fall where the buffer gives 0.26 ns, and the delay is counted from the falling edge. Each on input is fed through 200 ohm, even columns from one source and odd columns from another. The first falling ck edge (5 ns) sets code 0 in every column, and the three launches after it are all on, even on and odd off, and odd on and even off. Every column switches both ways, once beside neighbours that move alike (all on) and once against them (the swap). sa and sb are held at vss. The run stops 2 ns after the last launch.

Each gate line carries a bench capacitor for the switch it drives in array_core: the gate of the 1/0.15 pfet switch, 1.0 fF (1.84 fC for a 1.8 V swing at tt with its source at 1.7 V, from an ngspice run of the kit's model), plus the line's wiring in the extracted array_core (gp 0.77 fF, gn 1.16 fF, ga 1.43 fF, gb 1.77 fF), rounded to 1.8, 2.2, 2.4 and 2.8 fF.

benches/post_driver_bank.py reads ck, on, gp and gn of all 65 columns. crossing_v is the highest level at which gp and gn cross over all columns and switching edges (verso.blocks.gate_crossings, as the driver bench uses it for one driver). ck_delay_ns is the longest time from the 50% point of a falling ck edge at the port to the 50% crossing of gp or gn of a column whose sampled code changed there, with the edge direction checked. tests/test_driver_bank_post.py checks both on synthetic records.

The transient takes steps of at most 50 ps with reltol 1e-4, and the record is linearized to 20 ps. The setting was chosen against the old 20 ps step, on the extracted third layout at tt with this launch pattern (`signoff sim` on copies of the configuration that differ only in the deck). A setting was kept only if crossing_v and ck_delay_ns moved by less than 0.01 V and 0.01 ns.

| Step, reltol | crossing_v (V) | ck_delay_ns | CPU time of `signoff sim`, extraction included (s) | Kept |
|---|---|---|---|---|
| 20 ps, 1e-4 (reference) | 0.3694 | 0.6170 | 323 | reference |
| at most 50 ps, 1e-4 | 0.3757 | 0.6184 | 159 | yes |
| at most 50 ps, 1e-3 | 0.3798 | 0.6197 | 143 | no, crossing moved 10.4 mV |
| at most 100 ps, 1e-3 | 0.3867 | 0.6282 | 95 | no |

On the second layout, at most 100 ps with reltol 1e-4 moved the crossing by 17 mV (0.2207 against 0.2033 V). The crossing is the sensitive figure, since it is read on the tail of the falling gate. Most of the remaining time is the 50 ps steps between edges, and a shorter clock period would cut it further but would no longer run the latches at 100 MHz.

## Sign-off runs

`signoff run signoff/driver_bank.toml -j 2` on this version ended SIGNOFF OPEN, on the ck delay row alone, which is on the pending list. DRC passed (KLayout deck and Magic's full rules, no violation, 13 s), LVS matched (30 s), and extraction reported 9,499.4 um2 (30 s). The planted fault, tests/faults/driver_bank_gn_open.patch, now stops the metal3 gn line of column 40 short of its landings. The run rebuilt the GDS with `make build/gds/driver_bank.gds` and caught it by LVS in 32 s (port gn40 lacks one nfet and two pfet source/drain terminals). The whole run took 600 s of user and 6 s of system CPU time, against 1,355 s and 11 s for the second attempt with its old bench.

The rows were simulated on the extracted bank at every corner. The same deck on the schematic (a copy of the configuration without the layout key, `signoff sim` at each corner) gives the reference:

| Corner | crossing_v, schematic | crossing_v, extracted (at most 0.9 V) | ck_delay_ns, schematic | ck_delay_ns, extracted (at most 0.5 ns) |
|---|---|---|---|---|
| tt | 0.416 | 0.376 | 0.274 | 0.618 |
| ss_cold | 0.458 | 0.424 | 0.389 | 0.878 |
| ff_hot | 0.408 | 0.372 | 0.205 | 0.465 |

The ck delay row now passes at ff_hot and misses by 0.12 ns at tt and by 0.38 ns at ss_cold. The longest delay is a rising gate: gn1 at the swap edge at tt and ff_hot, and at ss_cold gp63, an odd column turning off beside even columns that hold. The highest crossing is in column 64, whose gn line has no gb line of a neighbour beside it.

The second attempt (gn and off_s on metal2, 0.42/0.35 pull-ups, five launches at 20 ps) read, extracted, 0.732, 1.055 and 0.548 ns at tt, ss_cold and ff_hot (crossing 0.203, 0.246 and 0.209 V), and 0.290, 0.414 and 0.218 ns on the schematic (crossing 0.348, 0.389 and 0.359 V).

## Third attempt

Two changes, one in the circuit and one in the layout:

- The active pull-ups of the output NANDs, xgp1 and xgn1, are 0.42/0.30 in place of 0.42/0.35. xgp2 and xgn2 are off while nsel is high and keep 0.42/0.35.
- gn and off_s run on metal3, at their old offsets, so that gp and gn, and on_s and off_s, no longer run side by side on metal2.

The pull-up length was chosen on the driver bench of the whole-circuit configuration (`signoff sim signoff/verso_steer.toml driver --corner C`). A stronger pull-up raises the gate crossing quickly, so the length stopped at 0.30 um:

| Pull-ups xgp1, xgn1 | Corner | driver_delay_ns | crossing_v (at most 0.9 V) | drain_min_v (at least 0.55 V) | cal_leak_na |
|---|---|---|---|---|---|
| 0.42/0.35 (before) | tt | 0.674 | 0.359 | 1.553 | 0.0032 |
| | ss_cold | 0.908 | 0.377 | 1.349 | 0.0000 |
| | ff_hot | 0.533 | 0.369 | 1.677 | 0.926 |
| 0.42/0.30 (this version) | tt | 0.672 | 0.429 | 1.547 | 0.0032 |
| | ss_cold | 0.906 | 0.456 | 1.304 | 0.0000 |
| | ff_hot | 0.532 | 0.436 | 1.678 | 0.926 |
| 0.42/0.25 | tt, ss_cold, ff_hot | 0.670, 0.903, 0.531 | 0.501, 0.542, 0.502 | 1.540, 1.248, 1.678 | |
| 0.84/0.35 | tt, ss_cold, ff_hot | 0.689, 0.928, 0.546 | 0.635, 0.706, 0.613 | 1.520, 1.153, 1.677 | |
| 0.42/0.15 | tt, ss_cold, ff_hot | 0.666, 0.898, 0.531 | 0.889, 0.908, 0.920 | 1.433, 1.058, 1.646 | |
| 0.63/0.30 with 1.5 um pull-downs | tt, ss_cold, ff_hot | 0.677, 0.918, 0.534 | 0.430, 0.465, 0.410 | 1.551, 1.308, 1.678 | |

The driver bench's delay hardly moves, since its gate lines carry 1 fF of wiring. On the bank the gain is larger. On the extracted bank at tt, the shorter pull-ups with gn on metal3 read 0.638 ns and 0.476 V (an intermediate bench with the same launches starting at 7 ns and steps of at most 100 ps, so not exactly comparable), and off_s on metal3 as well brought the delay to 0.618 ns with the bench of this version.

