comparator front end, operating point, gain, bandwidth and settling
.include cells/comparator.spice

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
cgn vbn 0 3p
cgc vbc 0 3p

* CAL LINES
* A trim step of 2 mV at 20 ns serves the settling check.
ia cala 0 dc 31.25u ac 0.5u pwl(0 31.25u 20n 31.25u 20.2n 31.35u)
ib calb 0 dc 31.25u ac -0.5u pwl(0 31.25u 20n 31.25u 20.2n 31.15u)
ra cala 0 10meg
rb calb 0 10meg
cla cala 0 0.5p
clb calb 0 0.5p

* DUT
xcomp cala calb clk q vtail vdda 0 comparator
vdda vdda 0 {vdd}
vclk clkd 0 0
rclk clkd clk 200
cq q 0 10f

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control

* OPERATING POINT
op
let vcal = v(cala)
let vcm_pre = (v(xcomp.prep) + v(xcomp.pren))/2
let vds_pair = vcm_pre - v(xcomp.xpre.tail)
let vds_tail = v(xcomp.xpre.tail)
let itail_ua = 1e6*@m.xcomp.xpre.xm3.msky130_fd_pr__nfet_01v8[id]
echo "cal_v = $&vcal"
echo "pre_cm_v = $&vcm_pre"
echo "pair_vds_v = $&vds_pair"
echo "tail_vds_v = $&vds_tail"
echo "tail_ua = $&itail_ua"

* GAIN AND BANDWIDTH
ac dec 20 1k 1g
let vin = v(calb) - v(cala)
let vout = v(xcomp.prep) - v(xcomp.pren)
let gain = mag(vout/vin)
let a0 = gain[0]
let a3db = a0/sqrt(2)
meas ac bw_hz when gain=a3db fall=1
let inmag = mag(vin)
let inbw = inmag[0]/sqrt(2)
meas ac cal_bw_hz when inmag=inbw fall=1
echo "gain = $&a0"

* SETTLING
* Time from the trim step until the preamp output stays within 1e-4 of its final step.
tran 0.2n 1300n
let dout = v(xcomp.prep) - v(xcomp.pren)
meas tran dstart find dout at=19n
meas tran dfinal avg dout from=1200n to=1300n
let dstep = dfinal - dstart
let derr = abs(dout - dfinal)/abs(dstep)
meas tran tsettle when derr=1e-4 fall=last
let settle_ns = (tsettle - 20e-9)*1e9
let dcal = v(calb) - v(cala)
meas tran cstart find dcal at=19n
meas tran cfinal avg dcal from=1200n to=1300n
let cerr = abs(dcal - cfinal)/abs(cfinal - cstart)
meas tran tcal when cerr=1e-4 fall=last
let cal_settle_ns = (tcal - 20e-9)*1e9
echo "cal_settle_ns = $&cal_settle_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
