bias generator, 10% reference step with the array's gate load and decoupling
xbias iref vbn vbc vtail vdda 0 bias_gen
vdda vdda 0 {vdd}
iref vdda iref pwl(0 31.25u 200n 31.25u 200.5n 34.375u)
rsrc vdda iref 10meg

.include benches/bias_load.inc

.tran 0.2n 1600n
.control
set wr_singlescale
set wr_vecnames
save v(vbn)
run
wrdata bias.txt v(vbn)
.endc
.end
