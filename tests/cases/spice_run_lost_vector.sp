RC deck whose control section asks for a vector that the run does not have
vin in 0 pwl(0 0 1n {vdd})
xrc in out rc_low
.tran 10n 3u
.control
save v(out)
run
wrdata spice_run_rc.txt v(out) v(nowhere)
.endc
.end
