comparator input noise with two cells of the core on the cal lines, .noise estimate
.include cells/core_slice.spice

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
.include benches/bias_load.inc

* CAL LINES
* Cell a is switched onto cala and cell b onto calb, as in a pair test. ia carries no DC and only
* marks the input for the gain and the noise referral.
xcella vbn vbc vdda vdda 0 vdda da outp outn cala calb vdda 0 core_slice
xcellb vbn vbc vdda vdda vdda 0 db outp outn cala calb vdda 0 core_slice
rlp vdda outp 50
rln vdda outn 50
ia cala 0 dc 0 ac 1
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
* The band starts at 1 kHz, about the inverse of a calibration (0.9 ms to 5 ms), below which the
* cells' 1/f noise is a slow offset of the whole sort. The output pole bounds it at the top, and
* above 1 GHz less than 1% of the noise power is left.
noise v(xcomp.prep, xcomp.pren) ia dec 10 1k 1g 1
setplot noise2
print all > noise_totals.txt
.endc
.end
