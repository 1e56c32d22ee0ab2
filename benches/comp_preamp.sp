comparator front end, operating point, gain, bandwidth and settling

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
cgn vbn 0 3p
cgc vbc 0 3p

* CAL LINES
* A trim step of 2 mV at 20 ns serves the settling check.
ia cala 0 dc 31.25u ac 0.5u pwl(0 31.25u 20n 31.25u 20.2n 31.35u)
ib calb 0 dc 31.25u ac -0.5u pwl(0 31.25u 20n 31.25u 20.2n 31.15u)
ra cala 0 10meg
rb calb 0 10meg
cla cala 0 0.5p
clb calb 0 0.5p

* DUT
* The comparator's ground returns through vssc, which carries the preamp tail current while
* the latch is in reset, since the extracted tail device has no name to probe.
xcomp cala calb clk q vtail vdda vssc comparator
vssc vssc 0 0
vdda vdda 0 {vdd}
vclk clkd 0 0
rclk clkd clk 200
cq q 0 10f

* The NAND latch is held in one state, since at its metastable point it draws up to 35 uA through
* vssc. The nodeset alone left q at 0.78 V at ss_cold, so 10 kohm to ground holds it low.
.nodeset v(q)=0
rq q 0 10k
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* OPERATING POINT
op
print v(cala) v(calb) v(xcomp.prep) v(xcomp.pren) v(xcomp.ptail) i(vssc) v(q) > preamp_op.txt
print @m.xbias.xmir_a.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmir_a.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmir_b.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmir_b.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmirc.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmirc.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xpd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xpd.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xtail.msky130_fd_pr__nfet_01v8[vdsat] > tail_branch_op.txt

* GAIN AND BANDWIDTH
ac dec 20 1k 1g
wrdata preamp_ac.txt real(v(cala)) imag(v(cala)) real(v(calb)) imag(v(calb)) real(v(xcomp.prep)) imag(v(xcomp.prep)) real(v(xcomp.pren)) imag(v(xcomp.pren))

* SETTLING
tran 0.2n 1300n
wrdata preamp_tran.txt v(cala) v(calb) v(xcomp.prep) v(xcomp.pren)
.endc
.end
