comparator input noise, .noise estimate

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
set wr_singlescale
set wr_vecnames
set numdgt=12

* GAIN
* Only cala is driven, and the gain is taken on the difference of the two lines.
ac dec 10 1 1g
wrdata noise_ac.txt real(v(cala)) imag(v(cala)) real(v(calb)) imag(v(calb)) real(v(xcomp.prep)) imag(v(xcomp.prep)) real(v(xcomp.pren)) imag(v(xcomp.pren))

* NOISE
* The output pole bounds the band, and above 1 GHz less than 1% of the noise power is left.
noise v(xcomp.prep, xcomp.pren) ia dec 10 1 1g 1
setplot noise2
print all > noise_totals.txt
.endc
.end
