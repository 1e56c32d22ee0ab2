rank, one pair test of cells 5 and 9 with cell 5 made 0.5% larger by a sink on d5
.param pattern=1 tdelay=0.3n go_at=252n pair_a=5 pair_b=9 sink_frac=0.005
.include cells/dac_slices.spice
.include cells/comparator.spice
.include benches/logic_cosim.spice
.include benches/dac_harness.inc

* THE FIVE BLOCKS OF DAC_TOP
xbias iref vbn vbc vtail vdda 0 bias_gen
xsources vbn vbc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21
+ d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 d64 0 source_array
xslices ck on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37
+ on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56
+ on57 on58 on59 on60 on61 on62 on63 on64 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12
+ sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31
+ sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39 sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47 sa48 sa49 sa50
+ sa51 sa52 sa53 sa54 sa55 sa56 sa57 sa58 sa59 sa60 sa61 sa62 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26
+ sb27 sb28 sb29 sb30 sb31 sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39 sb40 sb41 sb42 sb43 sb44 sb45
+ sb46 sb47 sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55 sb56 sb57 sb58 sb59 sb60 sb61 sb62 d0 d1 d2
+ d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27
+ d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50
+ d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 d64 outp outn cala calb vdda vddd 0
+ dac_slices
xclock clk clk_en ck vddd 0 clock_buffer
xcomp cala calb comp_clk q vtail vdda 0 comparator
cwvbn vbn 0 0.2p
cwvbc vbc 0 0.2p

* TRIM SINK ON D5
* Long devices keep the mirror ratio near one with 1 V between the two drains.
isink vdda sink_ref {sink_frac*31.25u}
rsink vdda sink_ref 100meg
xsinkd sink_ref sink_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkm d5 sink_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test_go rises at 252 ns, so the select edge S is 265 ns, the kept decisions are at S + 128 and
* S + 260 cycles (1545 ns and 2865 ns) and test_done rises at S + 264 (2905 ns).
.options reltol=1e-4 klu bypass=1
.tran 0.5n 2920n

.control
save v(cala) v(calb) v(outp) v(outn) v(vdda) v(test_first) v(test_second) v(test_done) v(q) v(comp_clk)
run
meas tran supply find v(vdda) at=100n > /dev/null
let half = supply / 2

* DECISIONS
meas tran first find v(test_first) at=2915n > /dev/null
meas tran second find v(test_second) at=2915n > /dev/null
meas tran done find v(test_done) at=2915n > /dev/null
let first_bit = first gt half
let second_bit = second gt half
let done_bit = done gt half
echo "first = $&first_bit"
echo "second = $&second_bit"
echo "done = $&done_bit"

* CURRENTS FROM THE CAL LINES
* With cell a on calA then on calB, the load resistances cancel from the ratio.
meas tran cala1 avg v(cala) from=1500n to=1530n > /dev/null
meas tran calb1 avg v(calb) from=1500n to=1530n > /dev/null
meas tran cala2 avg v(cala) from=2820n to=2850n > /dev/null
meas tran calb2 avg v(calb) from=2820n to=2850n > /dev/null
let ratio = sqrt(((supply - cala1) * (supply - calb2)) / ((supply - calb1) * (supply - cala2)))
let diff_pct = 100 * (ratio - 1)
echo "sink_diff_pct = $&diff_pct"
let cal_drop_mv = 1000 * (supply - calb1)
echo "cal_drop_mv = $&cal_drop_mv"

* OUTPUT CURRENT WHILE SELECTED
* Code 0 holds every cell on outn, 63.75 units, before the select.
meas tran outp0 avg v(outp) from=240n to=250n > /dev/null
meas tran outn0 avg v(outn) from=240n to=250n > /dev/null
meas tran outp1 avg v(outp) from=1500n to=1530n > /dev/null
meas tran outn1 avg v(outn) from=1500n to=1530n > /dev/null
let total0 = 2 * supply - outp0 - outn0
let total1 = 2 * supply - outp1 - outn1
let drop_units = 63.75 * (total0 - total1) / total0
echo "out_drop_units = $&drop_units"

* VERDICTS
let tied = first_bit eq second_bit
echo "tied = $&tied"
let sink_ok = (diff_pct ge 0.45) and (diff_pct le 0.55)
let ranked = done_bit and first_bit and (second_bit eq 0) and sink_ok
echo "ranked_ok = $&ranked"
.endc
.end
