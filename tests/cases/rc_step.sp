RC step launched at a falling clock edge
* Writes rc_step.txt, the ngspice-format record of the settling test. Rerun with ngspice -b rc_step.sp.
vclk clk 0 pulse(0 1.8 1n 50p 50p 2.45n 5n)
vin in 0 pulse(0 0.2 3.52n 10p 10p 100n 200n)
r1 in out 200
c1 out 0 1p
.tran 50p 24n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata rc_step.txt v(out) v(clk)
.endc
.end
