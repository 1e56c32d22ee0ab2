* SUPPLIES AND REFERENCE
* vdd is the logic's supply and vdda_v the analog one. A corner with split supplies sets
* vdda_v, and the bench's logic-side sources follow vddd.
.param vdda_v={vdd}
vdda vdda 0 {vdda_v}
vddd vddd 0 {vdd}
* The reference has a supply of its own, so its power is not counted twice.
viref iref_top 0 {vdda_v}
iref iref_top iref 31.25u
rref iref_top iref 10meg

* CLOCK AND RESET
* Rising clk edges at 5 ns + k x 10 ns, falling edge F_m at 10.05 ns + m x 10 ns.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 8n 0 8.1n {vdd})
rrst rst_source rst_n 50

* TEST PINS
vgo go_source 0 pwl(0 0 {go_at} 0 {go_at+0.1n} {vdd})
rgo go_source test_go 50
vlow low 0 0
rcal low cal_start 50
vta0 ta_source0 0 {vdd*(floor(pair_a/1)-2*floor(pair_a/2))}
rta0 ta_source0 test_a0 50
vta1 ta_source1 0 {vdd*(floor(pair_a/2)-2*floor(pair_a/4))}
rta1 ta_source1 test_a1 50
vta2 ta_source2 0 {vdd*(floor(pair_a/4)-2*floor(pair_a/8))}
rta2 ta_source2 test_a2 50
vta3 ta_source3 0 {vdd*(floor(pair_a/8)-2*floor(pair_a/16))}
rta3 ta_source3 test_a3 50
vta4 ta_source4 0 {vdd*(floor(pair_a/16)-2*floor(pair_a/32))}
rta4 ta_source4 test_a4 50
vta5 ta_source5 0 {vdd*(floor(pair_a/32)-2*floor(pair_a/64))}
rta5 ta_source5 test_a5 50
vtb0 tb_source0 0 {vdd*(floor(pair_b/1)-2*floor(pair_b/2))}
rtb0 tb_source0 test_b0 50
vtb1 tb_source1 0 {vdd*(floor(pair_b/2)-2*floor(pair_b/4))}
rtb1 tb_source1 test_b1 50
vtb2 tb_source2 0 {vdd*(floor(pair_b/4)-2*floor(pair_b/8))}
rtb2 tb_source2 test_b2 50
vtb3 tb_source3 0 {vdd*(floor(pair_b/8)-2*floor(pair_b/16))}
rtb3 tb_source3 test_b3 50
vtb4 tb_source4 0 {vdd*(floor(pair_b/16)-2*floor(pair_b/32))}
rtb4 tb_source4 test_b4 50
vtb5 tb_source5 0 {vdd*(floor(pair_b/32)-2*floor(pair_b/64))}
rtb5 tb_source5 test_b5 50

* LOGIC
xlogic clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 cal_start test_go test_a0
+ test_a1 test_a2 test_a3 test_a4 test_a5 test_b0 test_b1 test_b2 test_b3 test_b4 test_b5 q on0
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20
+ on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39
+ on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58
+ on59 on60 on61 on62 on63 on64 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31 sa32 sa33
+ sa34 sa35 sa36 sa37 sa38 sa39 sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47 sa48 sa49 sa50 sa51 sa52
+ sa53 sa54 sa55 sa56 sa57 sa58 sa59 sa60 sa61 sa62 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10
+ sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29
+ sb30 sb31 sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39 sb40 sb41 sb42 sb43 sb44 sb45 sb46 sb47 sb48
+ sb49 sb50 sb51 sb52 sb53 sb54 sb55 sb56 sb57 sb58 sb59 sb60 sb61 sb62 clk_en comp_clk cal_busy
+ test_done test_first test_second vddd 0 logic_cosim tdelay={tdelay}

* BOARD LOAD
rlp vdda outp 50
rln vdda outn 50
cpp outp 0 2p
cpn outn 0 2p
