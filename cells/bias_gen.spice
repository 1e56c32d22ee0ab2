.subckt bias_gen iref vbn vbc vtail vdda vss

* REFERENCE BRANCH
* The resistor drop between the cascode gate and vbn sets the source device's drain voltage.
xrc iref vbn vss sky130_fd_pr__res_high_po_0p35 l=11 $ drop about 0.36 V at 31.25 uA, source Vds 0.31 V to 0.35 V over the corners
xcas vbn iref nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode copy
xsrc_a nsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source copy, half a
xsrc_b nsrc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source copy, half b

* TAIL BIAS BRANCH
xmir_a nmir vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of current into the pmos mirror
xmir_b nmir vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirc npd vbc nmir vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascoded like the array so the copy tracks it
xpd npd npd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt leaves xmirc its headroom at ss_cold and 1.71 V, long for a flat copy
xpo vtail npd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16.25 l=2 ad=4.71 as=4.71 pd=33.08 ps=33.08 $ 1.6% wider, as the preamp tail's drain sits 0.1 V to 0.4 V below xtail's
xtail vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode the preamp tail scales from

* VBC FILTER
* The decoupling of vbn and vbc is drawn in array_core, over its source band.
xrf iref vbc vss sky130_fd_pr__res_high_po_0p35 l=20 $ 18 kohm, about 40 ns with 2.1 pF on vbc, keeps array kickback off the reference node
.ends
