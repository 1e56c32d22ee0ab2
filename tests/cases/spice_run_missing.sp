RC deck that includes a cell file the project does not have
.include cells/no_such_cell.spice
vin in 0 pwl(0 0 1n {vdd})
xrc in out rc_low
.tran 10n 3u
.control
run
wrdata spice_run_rc.txt v(out)
.endc
.end
