comparator decision time at 0.1 mV input

.param period=160n
.param trim=10n

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
.include benches/bias_load.inc

* CAL LINES
* The trim is 0.1 mV at the cal inputs and changes sign 5 ns after the second and fourth decisions.
ia cala 0 pwl(0 {31.25u+trim/2} {2*period+5n} {31.25u+trim/2} {2*period+5.2n} {31.25u-trim/2}
+ {4*period+5n} {31.25u-trim/2} {4*period+5.2n} {31.25u+trim/2})
ib calb 0 pwl(0 {31.25u-trim/2} {2*period+5n} {31.25u-trim/2} {2*period+5.2n} {31.25u+trim/2}
+ {4*period+5n} {31.25u+trim/2} {4*period+5.2n} {31.25u-trim/2})
ra cala 0 10meg
rb calb 0 10meg
cla cala 0 0.5p
clb calb 0 0.5p

* CLOCK
* Rising edges cross mid-supply at every multiple of the period.
vclk clkd 0 pulse(0 {vdd} {period-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
rclk clkd clk 200

* DUT
* The comparator has its own supply source, so its power can be separated from the bias.
xcomp cala calb clk q vtail vddc 0 comparator
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
cq q 0 10f

.ic v(q)=0
.options reltol=1e-4
.tran 0.1n {6*period+60n}

.control
set wr_singlescale
set wr_vecnames
save vdda clk q cala calb vddc#branch xcomp.xp xcomp.xn
run
wrdata resolve.txt v(vdda) v(clk) v(q) v(cala) v(calb) i(vddc) v(xcomp.xp) v(xcomp.xn)
.endc
.end
