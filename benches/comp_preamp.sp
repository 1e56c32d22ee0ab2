comparator front end, operating point, gain, bandwidth and settling

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
.include benches/bias_load.inc

* TAIL BRANCH COPIES
* Extraction renames the devices of bias_gen but keeps its nets, so the tail branch margin is read
* on copies of its devices whose terminals follow those nets through ideal sources. They draw no
* current from bias_gen.
enmir nmir_copy 0 xbias.nmir 0 1
enpd npd_copy 0 xbias.npd 0 1
evtail vtail_copy 0 vtail 0 1
evbn vbn_copy 0 vbn 0 1
evbc vbc_copy 0 vbc 0 1
evdda vdda_copy 0 vdda 0 1
xmir_a_copy nmir_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmir_b_copy nmir_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirc_copy npd_copy vbc_copy nmir_copy 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_copy npd_copy npd_copy vdda_copy vdda_copy sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo_copy vtail_copy npd_copy vdda_copy vdda_copy sky130_fd_pr__pfet_01v8_lvt w=16.25 l=2 ad=4.71 as=4.71 pd=33.08 ps=33.08
xtail_copy vtail_copy vtail_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
print @m.xmir_a_copy.msky130_fd_pr__nfet_01v8[vds] @m.xmir_a_copy.msky130_fd_pr__nfet_01v8[vdsat] @m.xmir_b_copy.msky130_fd_pr__nfet_01v8[vds] @m.xmir_b_copy.msky130_fd_pr__nfet_01v8[vdsat] @m.xmirc_copy.msky130_fd_pr__nfet_01v8[vds] @m.xmirc_copy.msky130_fd_pr__nfet_01v8[vdsat] @m.xpd_copy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xpd_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpo_copy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xpo_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xtail_copy.msky130_fd_pr__nfet_01v8[vds] @m.xtail_copy.msky130_fd_pr__nfet_01v8[vdsat] > tail_branch_op.txt

* GAIN AND BANDWIDTH
ac dec 20 1k 1g
wrdata preamp_ac.txt real(v(cala)) imag(v(cala)) real(v(calb)) imag(v(calb)) real(v(xcomp.prep)) imag(v(xcomp.prep)) real(v(xcomp.pren)) imag(v(xcomp.pren))

* SETTLING
tran 0.2n 1300n
wrdata preamp_tran.txt v(cala) v(calb) v(xcomp.prep) v(xcomp.pren)
.endc
.end
