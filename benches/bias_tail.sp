bias tail, a copy of the preamp tail on vtail at the drain voltage that the preamp's pair gives it
xbias iref vbn vbc vtail vdda 0 bias_gen
vdda vdda 0 {vdd}
iref vdda iref 31.25u
rref vdda iref 10meg

* PREAMP COPY
* The comparator's tail, input pair and loads, with both cal lines at the level of a balanced
* trim (a cal load carrying one unit), so the tail's drain follows the pair's Vgs at every corner.
xra cal vdda 0 sky130_fd_pr__res_high_po_2p85 l=86.4
ical cal 0 31.25u
xpm1 pren cal ptail 0 sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpm2 prep cal ptail 0 sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpr1 pren vdda 0 sky130_fd_pr__res_high_po_1p41 l=160
xpr2 prep vdda 0 sky130_fd_pr__res_high_po_1p41 l=160
xpm3 ptail vtail tails 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtails tails 0 0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set numdgt=12
op
print i(vtails) v(ptail) v(vtail) v(cal) > bias_tail_op.txt
.endc
.end
