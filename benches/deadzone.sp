comparator dead zone, trim search on the cal-line currents

.param period=160n
* vdda_v is the analog supply, set apart from vdd by a corner with split supplies.
.param vdda_v={vdd}

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
.include benches/bias_load.inc

* CAL LINES
* Each source stands for a unit cell with its output resistance. The capacitors are the
* 65 switch drains and the wiring of each line, estimated.
ia cala 0 dc 31.25u
ib calb 0 dc 31.25u
ra cala 0 10meg
rb calb 0 10meg
cla cala 0 0.5p
clb calb 0 0.5p

* CLOCK
* comp_clk comes from the logic, so it swings to vdd, the logic's supply.
* Rising edges, the evaluating ones, cross mid-supply at every multiple of the period.
vclk clkd 0 pulse(0 {vdd} {period-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
rclk clkd clk 200

* DUT
xcomp cala calb clk q vtail vdda 0 comparator
vdda vdda 0 {vdda_v}
cq q 0 10f $ logic input and wire

.ic v(q)=0
.options reltol=1e-4

.include benches/deadzone_search.inc
.end
