logic cosim pair test: cells 5 and 9 with a scripted comparator output
.include benches/logic_cosim.spice

* SUPPLY
vddd vddd 0 {vdd}

* CLOCK
* Rising edges start at 5 ns + k x 10 ns and falling edges at 10 ns + k x 10 ns.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* RESET, CODE AND PAIR PINS
* test_a = 5 and test_b = 9. test_go is high for one cycle from the falling
* edge at 50 ns, so the selects land at the rising edge at 65 ns.
vrst rst_source 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_source rst_n 50
vlow low 0 0
vhigh high 0 {vdd}
vgo go_source 0 pwl(0 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
rgo go_source test_go 50
rcal low cal_start 50
ra0 high test_a0 50
ra1 low test_a1 50
ra2 high test_a2 50
ra3 low test_a3 50
ra4 low test_a4 50
ra5 low test_a5 50
rb0 high test_b0 50
rb1 low test_b1 50
rb2 low test_b2 50
rb3 high test_b3 50
rb4 low test_b4 50
rb5 low test_b5 50
rc0 low code0 50
rc1 low code1 50
rc2 low code2 50
rc3 low code3 50
rc4 low code4 50
rc5 low code5 50
rc6 low code6 50
rc7 low code7 50

* COMPARATOR OUTPUT
* High through the first decision (kept at 1375 ns), low through the second
* (kept at 2695 ns), as if cell 5 carried more current than cell 9.
vq q_source 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
rq q_source q 50

* LOGIC
xlogic clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 cal_start test_go
+ test_a0 test_a1 test_a2 test_a3 test_a4 test_a5 test_b0 test_b1 test_b2 test_b3 test_b4 test_b5 q
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20
+ on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39
+ on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58
+ on59 on60 on61 on62 on63 on64
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20
+ sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31 sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39
+ sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47 sa48 sa49 sa50 sa51 sa52 sa53 sa54 sa55 sa56 sa57 sa58
+ sa59 sa60 sa61 sa62
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20
+ sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39
+ sb40 sb41 sb42 sb43 sb44 sb45 sb46 sb47 sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55 sb56 sb57 sb58
+ sb59 sb60 sb61 sb62
+ clk_en comp_clk cal_busy test_done test_first test_second vddd 0 logic_cosim

* LOADS
* The comparator's clock input and one latch driver select input each.
ccomp comp_clk 0 20f
csa5 sa5 0 5f
csa9 sa9 0 5f
csb5 sb5 0 5f
csb9 sb9 0 5f

.tran 100p 2720n

.control
set num_threads=1
save clk vddd comp_clk clk_en test_done test_first test_second sa5 sa9 sb5 sb9
run

* Helper measures go to /dev/null, so only the figures reach the log.
meas tran supply find v(vddd) at=1n > /dev/null
let half = supply / 2

meas tran done when v(test_done)=$&half rise=1 > /dev/null
meas tran first find v(test_first) at=2715n > /dev/null
meas tran second find v(test_second) at=2715n > /dev/null
let done_ns = done * 1e9
let first_bit = first gt half
let second_bit = second gt half
echo "logic_pair_done_ns = $&done_ns"
echo "logic_pair_first = $&first_bit"
echo "logic_pair_second = $&second_bit"

* The eighth comp_clk edge after each select is the one kept.
meas tran decide_first trig v(sa5) val=$&half rise=1 targ v(comp_clk) val=$&half rise=8 > /dev/null
meas tran decide_second trig v(sa9) val=$&half rise=1 targ v(comp_clk) val=$&half rise=16 > /dev/null
let decide_first_ns = decide_first * 1e9
let decide_second_ns = decide_second * 1e9
echo "logic_pair_decide_first_ns = $&decide_first_ns"
echo "logic_pair_decide_second_ns = $&decide_second_ns"

* Selects: 5 on calA and 9 on calB, then swapped, then released.
meas tran a5_first find v(sa5) at=700n > /dev/null
meas tran b9_first find v(sb9) at=700n > /dev/null
meas tran a9_second find v(sa9) at=2000n > /dev/null
meas tran b5_second find v(sb5) at=2000n > /dev/null
meas tran a5_second find v(sa5) at=2000n > /dev/null
meas tran a9_after find v(sa9) at=2715n > /dev/null
meas tran en_during find v(clk_en) at=700n > /dev/null
meas tran en_after find v(clk_en) at=2715n > /dev/null
let selects = (a5_first gt half) * (b9_first gt half) * (a9_second gt half) * (b5_second gt half)
let selects = selects * (a5_second lt half) * (a9_after lt half) * (en_during lt half) * (en_after gt half)
echo "logic_pair_selects_ok = $&selects"
.endc
.end
