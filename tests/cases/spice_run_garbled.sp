RC deck with a garbled line
vin in 0 pwl(0 0 1n {vdd})
xrc in out rc_low
xlost in out no_such_cell
r7 in
.tran 10n 3u
.control
run
wrdata spice_run_rc.txt v(out)
.endc
.end
