logic cosim smoke test: sine codes through the controller
.include benches/logic_cosim.spice

* SUPPLY
vddd vddd 0 {vdd}

* CLOCK
* Rising edges start at 5 ns + k x 10 ns and falling edges at 10 ns + k x 10 ns.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* RESET AND IDLE PINS
vrst rst_source 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_source rst_n 50
vlow low 0 0
rcal low cal_start 50
rgo low test_go 50
rq low q 50
ra0 low test_a0 50
ra1 low test_a1 50
ra2 low test_a2 50
ra3 low test_a3 50
ra4 low test_a4 50
ra5 low test_a5 50
rb0 low test_b0 50
rb1 low test_b1 50
rb2 low test_b2 50
rb3 low test_b3 50
rb4 low test_b4 50
rb5 low test_b5 50

* CODE SOURCE AND LOGIC
xcode clk code0 code1 code2 code3 code4 code5 code6 code7 vddd 0 code_source pattern=0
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
* One latch driver input on the bit whose delay is measured.
cload22 on22 0 5f

.tran 10p 170n

.control
set num_threads=1
save clk vddd on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37
+ on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56
+ on57 on58 on59 on60 on61 on62 on63 on64
run

* Helper measures go to /dev/null, so only the figures reach the log.
meas tran supply find v(vddd) at=1n > /dev/null
let half = supply / 2

* Sample 5 of the sine (code 90) is launched by the falling edge at 160.05 ns.
let count = 0
let unary = 0
let top = -1
let bit = 0
while bit lt 65
  set node = "on$&bit"
  meas tran level find v($node) at=160.05n > /dev/null
  if level gt half
    let count = count + 1
    if bit lt 63
      let unary = unary + 1
      let top = bit
    end
  end
  let bit = bit + 1
end
meas tran lsb find v(on63) at=160.05n > /dev/null
meas tran twolsb find v(on64) at=160.05n > /dev/null
let code = 4 * unary + (lsb gt half) + 2 * (twolsb gt half)
echo "logic_smoke_on_count = $&count"
echo "logic_smoke_code = $&code"
echo "logic_smoke_top_cell = $&top"

* Bit 22 falls from sample 4 (code 176) to sample 5 (code 90) after the rising edge at 155.05 ns.
meas tran delay trig v(clk) val=$&half td=152n rise=1 targ v(on22) val=$&half td=152n fall=1 > /dev/null
let delay_ns = delay * 1e9
echo "logic_smoke_delay_ns = $&delay_ns"
.endc
.end
