comparator decision time at 0.1 mV input
.include cells/comparator.spice

.param period=160n
.param trim=10n

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
cgn vbn 0 3p
cgc vbc 0 3p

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
save vdda clk q cala calb vddc#branch xcomp.xlatch.xp xcomp.xlatch.xn
run
let half = v(vdda)[0]/2

* DECISIONS
* q is read 30 ns after each evaluating edge, and must hold through the edges that repeat it.
meas tran q1 find v(q) at=190n
meas tran q2 find v(q) at=350n
meas tran q3 find v(q) at=510n
meas tran q4 find v(q) at=670n
meas tran q5 find v(q) at=830n
meas tran q6 find v(q) at=990n
meas tran hold2 min v(q) from=315n to=350n
meas tran hold4 max v(q) from=635n to=670n
meas tran hold6 min v(q) from=955n to=990n
let high_ok = (q1 gt half) & (q2 gt half) & (q5 gt half) & (q6 gt half)
let low_ok = (q3 lt half) & (q4 lt half)
let hold_ok = (hold2 gt 1.6*half) & (hold4 lt 0.4*half) & (hold6 gt 1.6*half)
let ok = high_ok & low_ok & hold_ok

* The winning node dips before it recovers, and must stay above the output buffer threshold.
let winner = max(v(xcomp.xlatch.xp), v(xcomp.xlatch.xn))
meas tran winner_dip_v min winner from=150n to=990n

* DELAYS
meas tran tfall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=470n
meas tran trise trig v(clk) val=$&half rise=5 targ v(q) val=$&half rise=1 td=790n
let fall_ns = tfall*1e9
let rise_ns = trise*1e9
let resolve_ns = max(fall_ns, rise_ns)
* POWER
* The cal-line currents flow through cal_load from the same supply and belong to the array.
let icomp = -i(vddc)
meas tran isupply avg icomp from=160n to=960n
meas tran vcala avg v(cala) from=160n to=960n
meas tran vcalb avg v(calb) from=160n to=960n
let power_uw = 1e6*v(vdda)[0]*(isupply - 62.5e-6 - (vcala + vcalb)/10e6)

echo "decisions_ok = $&ok"
echo "q_fall_ns = $&fall_ns"
echo "q_rise_ns = $&rise_ns"
echo "resolve_ns = $&resolve_ns"
echo "power_uw = $&power_uw"
.endc
.end
