clock gate, ck pulses of clock_buffer around clk_en edges at the logic's timing and at the latch's worst timing
.param period=10n first_rise=5.05n ramp=0.2n logic=0.3n after=0.1n before=0.1n before_fall=0.1n
.include cells/latch_driver.spice

* CLK_EN EDGES
* Rising clk edges cross vdd/2 at first_rise + k period. clk_en falls and rises again at the
* logic's timing, starting just after a rising edge, ending just before a rising edge and ending
* just before a falling edge, so periods 4 to 6, 10 and 11, 14 and 15, and 18 and 19 are gated.
.param fall_logic={first_rise + 3*period + logic}
.param rise_logic={first_rise + 6*period + logic}
.param fall_after={first_rise + 9*period + after}
.param rise_after={first_rise + 11*period + after}
.param fall_before={first_rise + 14*period - before - ramp}
.param rise_before={first_rise + 16*period - before - ramp}
.param fall_late={first_rise + 17.5*period - before_fall - ramp}
.param rise_late={first_rise + 19.5*period - before_fall - ramp}

xclk clk clk_en ck vddd 0 clock_buffer

* LOAD
* One latch driver and the estimate for the other 64 and the clock wire. The estimate is the
* heavier load: a run with driver_bank in its place gave ck edges 0.05 ns earlier at tt.
xdrv on ck 0 0 gp gn ga gb vddd 0 latch_driver
cck ck 0 0.6p
ron on 0 200

* SUPPLY
vddd vddd 0 {vdd}

* STIMULUS
vclk clksrc 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n {period})
rclk clksrc clk 50
ven ensrc 0 pwl(0 {vdd}
+ {fall_logic} {vdd} {fall_logic + ramp} 0 {rise_logic} 0 {rise_logic + ramp} {vdd}
+ {fall_after} {vdd} {fall_after + ramp} 0 {rise_after} 0 {rise_after + ramp} {vdd}
+ {fall_before} {vdd} {fall_before + ramp} 0 {rise_before} 0 {rise_before + ramp} {vdd}
+ {fall_late} {vdd} {fall_late + ramp} 0 {rise_late} 0 {rise_late + ramp} {vdd})
ren ensrc clk_en 200

.options reltol=1e-4
.tran 5p 222n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(clk_en) v(ck)
run
wrdata clock_gate.txt v(clk) v(clk_en) v(ck)
.endc
.end
