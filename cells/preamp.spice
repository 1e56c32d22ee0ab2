.subckt preamp inp inn outp outn vtail vdda vss

* INPUT PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 96 um2 for 0.5 mV pair sigma, gm/Id near 20
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ matched to xm1

* TAIL
xm3 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the bias diode, 31.25 uA

* LOADS
xr1 outn vdda vss sky130_fd_pr__res_high_po_1p41 l=160 $ 37 kohm, gain near 10 at tt and above 8 at ff_hot
xr2 outp vdda vss sky130_fd_pr__res_high_po_1p41 l=160 $ matched to xr1

* BAND LIMIT
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, pole near 10 MHz with the loads
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to xc1
.ends
