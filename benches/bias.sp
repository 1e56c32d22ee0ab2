bias generator, 10% reference step with the array's gate load
xbias iref vbn vbc vtail vdda 0 bias_gen
vdda vdda 0 {vdd}
iref vdda iref pwl(0 31.25u 200n 31.25u 200.5n 34.375u)
rsrc vdda iref 10meg

* ARRAY GATE LOAD
* 130 source halves and 65 cascodes, gate area plus overlap
cgn vbn 0 1.6p
cgc vbc 0 0.9p

.tran 0.2n 1600n
.control
set wr_singlescale
set wr_vecnames
save v(vbn)
run
wrdata bias.txt v(vbn)
.endc
.end
