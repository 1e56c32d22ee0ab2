.subckt cal_load cala calb vdda

* Both resistors sit over an n-well tied to vdda, since the block has no ground port.
xra cala vdda vdda sky130_fd_pr__res_high_po_2p85 l=86.4 $ 10 kohm, 246 um2 for 0.14% sigma each
xrb calb vdda vdda sky130_fd_pr__res_high_po_2p85 l=86.4 $ matched to xra
.ends
