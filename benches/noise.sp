comparator input noise, .noise estimate
.include cells/comparator.spice

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
cgn vbn 0 3p $ array source gates, estimated
cgc vbc 0 3p $ array cascode gates, estimated

* CAL LINES
ia cala 0 dc 31.25u ac 1
ib calb 0 dc 31.25u
ra cala 0 10meg
rb calb 0 10meg
cla cala 0 0.5p
clb calb 0 0.5p

* DUT
* comp_clk is held low, so the StrongARM sits in reset and loads the preamp with its input stage.
vclk clkd 0 0
rclk clkd clk 200
xcomp cala calb clk q vtail vdda 0 comparator
vdda vdda 0 {vdd}
cq q 0 10f

.options sparse

.control
let gain = 0

* GAIN
* Only cala is driven, and the gain is taken on the difference of the two lines.
ac dec 10 1 1g
let vin = v(calb) - v(cala)
let vout = v(xcomp.prep) - v(xcomp.pren)
let gainmag = mag(vout/vin)
let gain = gainmag[0]
let edge = gain/sqrt(2)
meas ac bw_hz when gainmag=$&edge fall=1

* NOISE
* The output pole bounds the band, and above 1 GHz less than 1% of the noise power is left. The
* latch samples the whole output noise, so it is referred to the input by the low-frequency gain.
noise v(xcomp.prep, xcomp.pren) ia dec 10 1 1g 1
setplot noise2
let out_v = onoise_total
let input_uv = 1e6*out_v/gain
let output_uv = 1e6*out_v

* The poly loads must show up as noise sources, or the figure is meaningless.
let ra_v = onoise_total_r.xcomp.xload.xra.x0.rbody
let rb_v = onoise_total_r.xcomp.xload.xrb.x0.rbody
let cal_load_pct = 100*(ra_v^2 + rb_v^2)/out_v^2
let pair_pct = 100*(onoise_total.m.xcomp.xpre.xm1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xcomp.xpre.xm2.msky130_fd_pr__nfet_01v8^2)/out_v^2

echo "input_uv is a .noise estimate: ngspice devices are silent in transient and it has no periodic noise analysis"
echo "gain = $&gain"
echo "output_uv = $&output_uv"
echo "cal_load_pct = $&cal_load_pct"
echo "pair_pct = $&pair_pct"
if cal_load_pct lt 1
  echo "Error: the cal_load resistors make no noise in .noise"
else
  echo "input_uv = $&input_uv"
end
.endc
.end
