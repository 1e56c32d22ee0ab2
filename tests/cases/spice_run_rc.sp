RC low-pass step through the header's supply and the netlist's cell
* Writes spice_run_rc.txt and spice_run_rc_values.txt. tau is 1 us.
vin in 0 pwl(0 0 1n {vdd})
xrc in out rc_low

.tran 10n 3u

.control
set numdgt=8
set wr_singlescale
set wr_vecnames
save v(out)
run
meas tran at_tau find v(out) at=1.001u
meas tran at_three find v(out) at=3u
print at_tau > spice_run_rc_values.txt
print at_three >> spice_run_rc_values.txt
wrdata spice_run_rc.txt v(out)
.endc
.end
