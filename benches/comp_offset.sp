comparator systematic offset, trim search on the extracted comparator alone

.param period=160n

* TAIL BIAS
* A copy of bias_gen's diode, fed from a bench reference, sets the preamp tail.
xdiode vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vdda vtail 31.25u
rref vdda vtail 10meg
ctail vtail 0 1p $ bias_gen's node and its wire, estimated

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
vclk clkd 0 pulse(0 {vdd} {period-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
rclk clkd clk 200

* DUT
xcomp cala calb clk q vtail vdda 0 comparator
vdda vdda 0 {vdd}
cq q 0 10f $ logic input and wire

.ic v(q)=0
.options reltol=1e-4

.include benches/deadzone_search.inc
.end
