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
run
meas tran vbn0 find v(vbn) at=199n
meas tran vbn1 avg v(vbn) from=1500n to=1600n
meas tran vbnpk max v(vbn) from=200n to=1600n
meas tran vbc0 find v(vbc) at=199n
meas tran vtail0 find v(vtail) at=199n
meas tran nsrc0 find v(xbias.nsrc) at=199n
meas tran ivdd avg i(vdda) from=100n to=199n
let overshoot = 100*(vbnpk - vbn1)/(vbn1 - vbn0)
echo "overshoot_pct = $&overshoot"
.endc
.end
