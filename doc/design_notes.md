# Design notes

## verso_steer_ctrl

Failures met while bringing the controller into the ngspice benches, with their cause and fix. The power figures are from scripts/logic/logic_power.py on runs of the logic_smoke deck at tt.

- **Wide ports through d_cosim.** The Icarus shim of d_cosim keeps one 32-bit word a port, so on[64:0] and the 63-bit selects would be cut or corrupted. The co-simulation shell (rtl/verso_steer_cosim.sv) passes them in slices of at most 32 bits, and the generator of benches/logic_cosim.spice reads the slices from the shell and fails on a wider port.
- **Two Icarus instances in one ngspice.** A second d_cosim instance running Icarus stops with "This VVP simulation has already run and can not be reused", and a copy of libvvp asserts at start-up because ngspice loads it with global symbols. The code source runs on Verilator (vlnggen) instead. Two d_cosim instances with the same `irreversible` number crash ngspice, so the logic uses 1 and the code source 2.
- **Long %vd vectors.** One adc_bridge or dac_bridge instance with a vector of about a hundred or more `%vd(node vss)` entries crashes the ngspice parser. The generator writes one bridge a bit.
- **vlnggen reports success on failure.** The script exits 0 when Verilator stops on a warning. The make rule deletes the old library first and fails when no new one appears. The code source indexes its tables as slices of one vector, because Icarus takes no array parameters and Verilator warns on an index wider than the table.
- **Clock activity in OpenSTA.** With a clock defined on the clk port, OpenSTA gives the flops' clock pins the clock's period even where the VCD shows the clock still, so a run with the clock stopped read 0.43 mW. The power script defines a virtual clock, so every pin takes its activity from the gate-level VCD (3.7 uW with the clock still).
- **Map register in slang.** read_slang rejects an asynchronous-reset process with no else branch, and Icarus cannot assign a whole unpacked array. The map keeps its value with an element-wise else branch.

## comparator

Failures met while sizing the comparator, with their cause and fix. Figures are from the schematic, in `signoff sim` runs of comp_resolve, comp_preamp and noise at the corner named.

- **Decision held by the NAND latch.** With the StrongARM outputs wired straight to the NAND latch, a 0.1 mV input (1 mV at the latch) was decided the same way as the previous decision. A NAND input with its series nfet conducting loads its driver more than one with the nfet off, so the latch state unbalanced the regenerating nodes. Two inverters on each StrongARM output now isolate the latch, and a 0.1 mV input of either sign is decided correctly at every corner.
- **Both outputs low for a moment.** At ff_hot the winning node dipped to 0.76 V before it recovered, both buffered outputs fell, and q glitched for about 0.5 ns when a decision repeated. The StrongARM tail was weakened (W 1 um, L 0.5 um), the pfet cross pair doubled to W 4 um, and the first buffer inverter was skewed to switch near 0.68 V. The winning node now stays above 0.89 V, and comp_resolve checks that q holds through repeated decisions.
- **Preamp gain at ff_hot.** Loads of 34 kohm gave a gain of 7.7 at ff_hot, below the 8 that the dead-zone budget assumes for the latch. The loads were lengthened to 37 kohm (gain 8.5 at ff_hot, 10.3 at tt).
- **Cal-line settling.** The cal lines settle to 1e-4 in 121 ns to 176 ns and the preamp output in 149 ns to 221 ns, beyond the 110 ns line of the architecture's budget. The 96 um2 input pair adds about 0.6 pF to each line with its Miller capacitance, and the 10 MHz output pole adds a second time constant. Both are kept, for matching and noise, because the decision comes 1.28 us after the select.
- **Systematic offset of the drawn comparator.** The first extraction read a dead-zone half-width of -1.20 mV with no mismatch at tt, against 0.3 mV allowed (comp_offset in signoff/comparator.toml). The clock row above the pfets ran next to the xn row only (1.82 fF to xn against 0.17 fF to xp), the preamp output row lay next to the xp row, and each device row started 0.25 um off the axis, because the placement put the whole gap after each device. With devices centred in their slots, vss shields beside the xp and xn rows and the clock and NAND-latch rows spanning the same width on both sides, it read 0.05 mV to 0.17 mV, and comp_resolve on the extraction then decided a 0.1 mV input wrongly at tt. Runs with groups of extracted capacitors removed put the rest on the preamp outputs: prep's route to the latch gates passed the clock buffer (0.31 fF to comp_clk, 0.11 fF to clkb, none on pren) and pren's passed the NAND latch (0.61 fF to q and qb). Each output now drops to the latch on a spine inside the mirrored part of the rows, and the offset is within one search step (0.016 mV) at every corner.
- **Tail current read through a metastable latch.** comp_preamp reads the preamp tail from the current of the comparator's ground, since the extracted tail device has no stable name. In the first CI run with the drawn comparator preamp_tail_current failed at ss_cold with 34.4 uA, while the tail device itself carried 30.4 uA: the operating point had put the RS latch at its metastable point (q at 0.78 V), and its crowbar current returned through the same ground. A nodeset on q did not keep the solver away from that point. The deck now holds q low through 10 kohm, and the post script fails when q lies between the latch's states. The row then read 30.37 uA at ss_cold.

## DAC core

Failures met while bringing up the bias, the array and the drivers, with their cause and fix. Figures are from the schematic, in `signoff sim` runs of driver, unit_mismatch and rank at the corner named (tt where none is), and in the whole `signoff run` where the text says so. The solver timings are from plain ngspice runs of 20 ns of an early step deck that had bench sources in place of the logic.

- **Bias reference pin left open.** The first bias_gen fed the reference current into the vbc node and left the iref port unconnected, because a subcircuit cannot give one net two port names. The reference current now enters at iref, which is the gate of the reference cascode, and vbc is taken from iref through a 20 kohm and 2 pF filter that also keeps array kickback off the reference.
- **Out-switch gates crossing high.** With minimum-length pull-ups in the output NANDs, gp and gn crossed at 0.96 V on a rising code, where a PMOS switch with its source near 1.8 V is nearly off, so the drain dipped to 1.55 V. The pfet threshold is reached early on a falling slave node, which starts the rising gate before the falling one. The NAND pull-ups are now 0.35 um long and the crossing sits at 0.39 V (rising code) and 0.21 V (falling code) at tt.
- **1-LSB cell short of a quarter unit.** A single source device of 1 um width gave 0.91 LSB at tt and 0.82 LSB at ss_cold, because the kit's narrow-width terms lower its current and scale its corner Vt shift. The 1-LSB source is now two series devices of 2.17 um by 0.7 um, which give 0.251 units at tt in the unit_mismatch bench.
- **Slow whole-circuit transients.** ngspice here chose its Sparse 1.3 solver for the benches, and 20 ns of the whole DAC took 48 s. The decks that hold dac_top set `.options klu`, which brings the same 20 ns to about 16 s. Device bypass, first on as well, left the cell currents stale and is now off (the next note), and doc/run_time.md has the measurements behind the settings of each whole-circuit deck.
- **Rank sink leaking with the sink off.** The bench reference of the rank sink first had its 100 Mohm output resistance across the source, from vdda. That resistance alone fed 14 nA into the sink mirror, so with the sink switched off cells 5 and 9 still differed by 0.045% and were ranked instead of tied, and with the sink on the difference read 0.546%, next to the 0.55% limit of the bench. The resistance now goes from the mirror's input to ground. The next whole `signoff run` gave 0.002% and a tie with the sink off, and 0.47% to 0.50% with it on.
- **Pair drop short of two units at tt.** While cells 5 and 9 sat on the cal lines, the outputs lost 1.9795 units at tt against the 1.98 to 2.02 that rank_out_drop allows. An operating point of array_core and bias_gen alone gives 1.9997 units for the same pair (62.715 uA of 1,999.43 uA), so the circuit was not short. In 600 ns runs of rank at tt on the extracted core, the total output current at code 0 wandered by 0.8 uA between 10 ns windows with ngspice's device bypass on (1,998.77 uA to 1,999.26 uA between 200 ns and 260 ns) and stayed within 0.13 uA with it off, 1,999.44 uA to 1,999.57 uA against 1,999.59 uA from the operating point with the sink. Bypass skips a device whose terminal voltages moved by less than the tolerance, so every cell's current can be stale by about 0.03%, and the two windows that the row compares differed by that much. The whole-circuit decks now run with bypass=0, and rank at tt reads 2.0044 units (2.005 expected with the sink) in the run of this version.

- **Bias decoupling a tenth of its size.** bias_gen's two MIM capacitors on vbn and vbc were drawn 10 um by 10 um and commented as about 2 pF, but cap_mim_m3_1 gives 2 fF/um2, so each was 0.21 pF (an ac run of the device alone). The vbc filter then had a time constant of 4 ns instead of 44 ns, and the switching cells kicked both bias lines freely. The capacitors are now 32 um by 32 um (2.1 pF each), and the residual of the sine at tt rose from 61.3 dBc to 68.4 dBc (doc/residual.md). bias_stability stayed at 0% overshoot at every corner.
- **CI over its run-time budget.** The first whole CI run with the extracted core in sine, step and rank and the solver settings of doc/run_time.md added up to 171.3 minutes of runs, against the budget of 170. Two benches spent time that their figures did not need: rank left the array idle for its first 265 ns, a start kept from the first version whose tester switched codes there, and deadzone waited for the eighth evaluating edge in every step of its trim search, although each step starts from an operating point where the cal lines are settled. rank now selects at 65 ns and deadzone reads the second edge. rank read the same three figures to every digit printed and deadzone the same flip points in ten samples, and the next CI run added up to 149.2 minutes with the same figures.
- **Tie of two equal cells missed.** With the sink removed, rank_tie_without_sink read decisions (0, 1) instead of a tie on the extracted core with chgtol 1e-12. The two cells differ by 0.03 uV on the cal lines, so the decision rests on microvolts that the solver's charge tolerance and the time of the select both move: the default chgtol tied on the same deck, and this version ties with the earlier select. The row stays in `make records`, and doc/recorded_runs.md keeps the three runs; no row that CI judges rests on so small a difference.

- **Residual 2 dB low at ss_cold.** The sine ran at chgtol 1e-12 to fit the run-time budget, which read residual_dbc 0.7 dB high at tt against a run at reltol 1e-5. At ss_cold the same setting read 66.32 dBc against 68.33 dBc at reltol 1e-5, so the residual's spread over the corners was mostly the solver's. chgtol stops the truncation-error control from scaling with the charge of a capacitance below it, and at 1e-12 that covers every cascode drain and driver node. The sine and the model's transistor sine now run at chgtol 1e-13, within 0.2 dB of the reference at tt and ss_cold, and the rank bench's smaller circuit pays for the extra iterations (doc/run_time.md).

- **Preamp tail branch in triode.** bias_gen copied one unit through an nfet pair with its cascode (xmirc) into a pfet diode of W 4 um, L 1 um, which needed a source-gate voltage of 1.46 V at tt and left its drain at 0.34 V. xmirc was in triode at every corner and the copy at the edge of it, so the current was set by the supply headroom: the preamp tail carried 29.5 uA at tt, 26.7 uA at ss_cold and 30.7 uA at ff_hot, and preamp_gain still passed. Plain ngspice operating points of bias_gen and the preamp gave xmirc's Vds less Vdsat from 0 V at ff_hot to -0.25 V at ss_hot. A standard pfet four times wider still needs 1.34 V at ss_cold, too much for the cascode, and dropping the cascode left the copy's drain free between 0.37 V and 0.72 V, which gave 29.9 uA to 33.3 uA over the locked and crossed corners, outside 5% of a unit (comp_preamp, `signoff sim`). The mirror is now a low-Vt pfet (pfet_01v8_lvt, W 16 um, L 2 um) with the cascode kept, so the copy's drain sits at the reference's again. The output device is 1.6% wider, because the preamp tail's drain sits 0.1 V to 0.4 V below that of its diode and loses about that much current. comp_preamp now prints the least Vds less Vdsat of the branch, and the rows preamp_tail_current and preamp_tail_margin hold it: 30.4 uA to 32.0 uA and at least 91 mV at every locked and crossed corner.

## clock_buffer

Failures met on the clock gate, with their cause and fix. Figures are from the schematic, in `signoff sim` runs of the clock_gate bench (one latch driver and 0.6 pF on ck) at the corner named, and in plain ngspice runs of the same deck where the text says so.

- **Runt and late ck pulses.** The first clock_buffer ANDed clk with clk_en, which the logic changes 0.3 ns after the rising clk edge. On the clock_gate bench at tt (plain ngspice run of the old cell) the select edge cut a ck pulse to a 0.36 ns runt reaching 1.54 V and the release edge started a pulse 0.42 ns late. clk_en is now held by a latch that is open while clk is low, ahead of the gate. The latch runs on clk delayed by one and two inverters, so it opens only after the gate has seen clk low. ck_min_pulse_ns is now 4.968 ns at tt, 4.923 ns at ss_cold and 4.980 ns at ff_hot.
- **Latch sampling point.** Plain ngspice runs of the deck with the "just after" clk_en edges moved in 0.05 ns steps show that the latch samples clk_en when its 0.2 ns ramp starts between 0.2 ns and 0.15 ns before the clk midpoint at all three corners, so the logic's change 0.3 ns after the edge has about 0.45 ns of hold margin. Inside that window at ss_cold one ck pulse started 0.1 ns late (4.80 ns wide), as any latch does there.
- **Multiplier on a subcircuit.** ngspice ignored m=64 on a latch_driver instance (the runs with m=1 and m=64 agreed to 1e-8), because the kit's devices are subcircuits with a multiplier of their own. The bench therefore loads ck with one latch driver and the 0.6 pF estimate. A plain ngspice run with driver_bank in their place gave a rising ck delay of 0.317 ns against 0.371 ns, so the estimate is the heavier load, and driver_bank took 12 minutes for 60 ns, too long for a block bench.

## array_core layout

Failures met while drawing array_core, with their cause and fix. Figures are from `signoff run signoff/array_core.toml --only drc,lvs,pex` and `signoff extract` on the layout of this version.

- **Notched ptap contacts at the block corners.** The ptap columns at the block edges overlapped the horizontal ptap rails, which left notches in the contacts and the local interconnect, and DRC reported li.3, licon.2 and li.c2 at four corners. The edge columns are now drawn as separate pieces between the rails.
- **Dummy ring off point symmetry.** The top dummy row sat at 11.7 um against the 11.8 um that mirrors the bottom row about the source centre, so the dummies were 0.05 um off the symmetry of the halves. The top dummy row and its rail are now placed as mirrors of the bottom ones, and everything above them moved up by 0.23 um.
- **Magic log of 2 MB.** Every `box` call printed the box, which made the build log too large to read. The script uses `box values`.
- **Driver bench on the whole core.** With array_core in place of the single switch quad, the driver bench held about 600 devices and took 3 min 50 s at tt against 8 s. It now holds core_slice, one cell of the core written by the same generator from the same sizes, and takes 11 s with the same crossing (0.354 V) and drain (1.553 V).
- **More decoupling, worse residual.** Design review round four expected the residual to need about 4 times the 2.1 pF a line of the previous release, from two runs that had shown the residual rising with decoupling. The first sweep, with the capacitors still in bias_gen, gave the opposite at tt and ss_cold: 67.46, 64.89, 63.82 and 63.55 dBc at tt for 2.1, 4.2, 8.4 and 16.8 pF. The bias kick and the drain charge of the switching cells put their third harmonics into the output with opposite signs, and 2.1 pF already lay past the point where the kick cancels part of the drain charge. A second sweep below 2.1 pF, with the decoupling drawn in array_core, put the optimum near 0.9 pF, and the core now holds 1.01 pF a line (75.97 dBc at tt, 70.30 dBc at ss_cold, doc/residual.md).

## clock_buffer layout

Failures met while drawing clock_buffer, with their cause and fix. Figures are from `signoff run` or `signoff sim` of signoff/clock_buffer.toml on the extraction named, and from plain ngspice runs of signoff's ss_cold deck where the text says so.

- **Runt ck pulses on the first extraction.** The first layout kept every device at one finger except xb3, put the latch left of xb3 and the gate right of it, and ran every latch node on channel tracks. DRC and LVS passed, but on the clock_gate bench ck reached 0.73 V at tt in the period where clk_en falls 0.3 ns before the rising edge, and at ss_cold that period held a whole pulse. lat carried 5.9 fF of wiring, enl 7.2 fF and la 3.1 fF, so the latch was too slow for the schematic's 0.1 ns to 0.15 ns of setup margin. Folding the large stages, keeping enl's loads next to xe1 and joining the series pairs with a metal1 bar cut this to 2.6 fF, 4.0 fF and 0.46 fF. tt then passed, and ss_cold still showed a 0.55 V runt.
- **Coupling between lat and enl.** Removing single capacitors from the extraction in plain ngspice runs of the ss_cold deck gave a ck peak of 0.002 V without the 0.71 fF from lat to enl, 0.45 V without clk's coupling to the latch and 0.24 V without enl's capacitance to the rails. lat and enl are the input and output of xe1, whose gain multiplies their coupling. xe1 now sits between the two latch pairs, so the tracks of lat and enl never run side by side, and the clk inverter sits beside the gate. The coupling is 0.28 fF and all three corners pass.
- **Poly spacing in a shared diffusion.** Two generator cells one strip pitch apart share a diffusion strip, but a gate contact then lies 0.2 um from the neighbour's poly, under poly.2's 0.21 um. The series pairs use separate diffusions with a metal1 bar.
- **Via cut off the grid.** A drain strap of xb2p at 7.4875 um put its via2 off Magic's 5 nm grid, Magic wrote no cut, and LVS found the drain open. Straps now sit on a 10 nm grid.
- **N-well notches.** The generator's n-well reaches 0.5 um below a pfet with its gate contact below, past the drawn well, and left notches between devices (nwell.2a). The drawn well now starts 0.6 um below the row.

## bias_gen layout

Failures met while drawing bias_gen, from `signoff run signoff/bias_gen.toml`.

- **Latch-up spacing in the pmos row.** Magic's full rules reported LU.3 (p diffusion more than 15 um from an n-tap) at the top of the 16 um pmos devices, since the row's ntaps were 0.8 um tall at its bottom. The ntaps now run the full height of the row.
- **A label that hung on the faulted stub.** The iref label first sat on the iref track next to xrf's stub. The planted fault removes that stub, which then cut the label off as well, so the fault opened iref and not only the filter. The label now sits between xcas and xrc.
- **Device probes lost in extraction.** comp_preamp read the tail branch's margin from `@m.xbias.xmirc...` probes, and extraction renames bias_gen's devices, so the row could not run on the extracted block. The bench now reads copies of the six branch devices, each driven at its terminals by unity-gain sources from bias_gen's nets (doc/layout.md, bias_gen).

## driver_bank layout

Failures met while drawing driver_bank, with their cause and fix. Figures are from `signoff run` and `signoff sim` of signoff/driver_bank.toml on the extraction named, and of copies of it without the layout key for the schematic.

- **Track count.** The first orderings put nine nets through one cut of six metal2 tracks. The fix was seven metal2 offsets at 0.41 to 0.45 um (pads 0.26 um wide clear each other), the select stage below the output stage so that only sa and sb travel far, and ck, sa and sb off metal2.
- **ck load.** The first extraction gave ck 440 fF of wiring, against the 0.2 pF that the hierarchical schematic estimated, and half of it was coupling to sa and sb, which ran on metal3 beside every ck drop. sa and sb moved to metal4, which brought ck to 338 fF.
- **via3 landings.** Metal3 pads of 0.33 um under via3 broke the minimum metal3 area (0.24 um2) and the via3 enclosure on two adjacent edges (0.09 um). The pads are 0.5 um square, and the metal2 entry of sa and sb moved 0.1 um lower to keep 0.3 um from the ck line.
- **Run time.** With a 5 ps step the schematic run at tt was still running after 10 CPU minutes, and the second attempt's five launches at 20 ps took 1,355 CPU seconds for the three corners with extraction. Three launches, a 2 ns tail and steps of at most 50 ps brought the whole run to 600 s. This is still above the 5 CPU minutes wanted for CI, and the step cannot be coarsened further without moving the crossing by more than 0.01 V (see Bench).
- **ck delay, second attempt.** The schematic met 0.5 ns at every corner (0.41 ns at ss_cold), but each driver's own wiring slowed it by about 2.5 times. Two diagnostic runs of that run's tt deck, with capacitors removed from the extracted netlist, showed where the time went: without every capacitor on ck the delay read 0.683 ns against 0.732 ns, and without every capacitor on the gp and gn lines 0.476 ns. gp and gn of one column ran side by side from the output rows to the bottom edge, coupled by 1.7 fF and switched in opposite directions, and the rising one was pulled up by a 0.42/0.35 pfet. The rest was the inner nets (mb, on_s and off_s carry about 7 fF each on minimum-size devices).
- **ck delay, third attempt.** The row stays open. It passes at ff_hot (0.465 ns) and misses by 0.12 ns at tt (0.618 ns) and by 0.38 ns at ss_cold (0.878 ns). Moving gn and off_s to metal3 cut the couplings between nets that switch against each other (gp to gn from 1.68 to 0.54 fF, on_s to off_s from 2.23 to 0.93 fF), and with the 0.30 um pull-ups the delay fell by 0.11 ns at tt and 0.18 ns at ss_cold. A further trial with a stronger output stage (xgp1 and xgn1 0.50/0.30, the four pull-downs 1.2/0.15, driver bench crossing 0.418 to 0.445 V, DRC and LVS clean) read 0.605 ns at tt and 0.874 ns at ss_cold on the extracted bank, only 4 to 14 ps better, so it was not kept. The output stage is no longer what limits the delay. The time now lies ahead of it, in the slave (on_s and off_s carry about 7 fF each through 0.84 um transmission gates), in mb, and in ck, whose wiring rose from 338 to 406 fF when off_s moved beside its drop.
- **Next steps, not simulated.** Share diffusion and taps between neighbouring rows to bring the bank from 47 um towards the 25 to 35 um of the estimate in design review round four, which shortens on_s, off_s, mb and every ck drop, place the output stage against the bottom edge directly below the slave, and move off_s away from the ck drop. The last needs another metal3 offset or the ck drop on another layer, since off_s cannot share +0.41 with the m2 net. Whether the slave transmission gates must also grow has not been simulated.

## Model

Failures met while bringing the model of verso/model.py up against the transistors, with their cause and fix. Figures are from the model bench (benches/model_bench.py) at tt on the nominal circuit, and from scratch runs of its block decks with the same header, where the text says so.

- **Residual of a first-order model far below the transistors.** A model of the zero-order hold with first-order settling and the cells' output conductance left a residual of about 120 dBc, while the transistor sine reads 67 to 68 dBc at bin 21. Output conductance compresses both outputs alike and cancels in the difference, and a linear settling only filters the hold. The bias kick of doc/residual.md was added as an equation: every drain move changes all cell currents through the bias lines by delta(t) = q h(t), with h fitted from a step of the core into the board load (benches/core_kick.sp). The settled levels of the 64 codes then follow the transistors with a correlation of 0.997 and a slope of 0.96 (cut-down record at tt), so the kick itself is right.
- **Kick and drain charge cancelling in the model.** The drain charge of the switching cells (benches/core_charge.sp, outputs held by sources) opposes the kick at bin 21. With both, the model's largest residual bin sits 8 to 10 dB below the transistors'. A second estimate of the drain charge from the areas of two core steps under the board load agrees with the held-output one (15.1 fF against 14.6 fF a unit, near less far share), so a third mechanism of about 4e-4 of the carrier at bin 21 is still missing from the model. residual_gap stays in signoff/pending with the attempts in doc/model.md.
- **Pulse edge smeared into the settled window.** The drain-charge pulse first jumped at the launch instant. The model's waveform is piecewise linear, so the jump leaked into the last 25 ps of the period before, and the settled levels of the model moved by up to 66 uV. The pulse now rises from zero through the settling pole (area t / tau^2 exp(-t / tau)), and the settled levels no longer see it.
- **Kick step mixing settling and kick.** A single step from code 128 to 255 cannot tell a slow linear settling tail from the kick. The kick deck now also steps from code 0 to 128, the same output step ending where a common change of the cell currents leaves no trace, and the kick is fitted on the difference of the two. The 0-to-128 step has no tail beyond 3 uV after 2 ns.
- **Slow settling pole not seen by the residual.** With tau ten times too long the model's largest residual bin moved by 2.7 dB and its settled levels by 0.07 LSB on the record at tt (doc/model.md), so neither residual_gap nor model_levels would catch a wrong pole. The residual matches gain and delay at the carrier, and a linear pole at 1.3 ns shifts the harmonics of 11 MHz by little more. The model bench now also compares the levels 5 ns after each launch, which moved from 0.007 LSB to 2.1 LSB with the slow pole.
- **Logic fault not caught by signoff.** In two whole CI runs the planted tie-order fault gave 188 wrong maps of 200, yet signoff reported that logic_bench never went from pass to fail. run_rtl_tests.py exited 1 on any failed check, so the fault run gave no value, and once that was fixed the echoed Icarus log still held its FATAL line, which voids a run. With --figures the script now leaves the failed maps and unknown reset outputs to the two rows, exits 1 only on what no row reads, and keeps failing logs in files (doc/logic.md). The third CI run caught the fault.
