.subckt comparator cala calb comp_clk q vtail vdda vss

* CAL LOADS
* Both resistors lie on the substrate between dummies, so their body is vss.
xra cala vdda vss sky130_fd_pr__res_high_po_2p85 l=86.4 $ 10 kohm, 246 um2 for 0.14% sigma each
xrb calb vdda vss sky130_fd_pr__res_high_po_2p85 l=86.4 $ matched to xra

* PREAMP INPUT PAIR
* The pair sees calb on its positive side, so prep rises and q is set when V(cala) < V(calb).
xpm1 pren calb ptail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 96 um2 for 0.5 mV pair sigma, gm/Id near 20
xpm2 prep cala ptail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ matched to xpm1

* PREAMP TAIL
xpm3 ptail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the bias diode, 31.25 uA

* PREAMP LOADS
xpr1 pren vdda vss sky130_fd_pr__res_high_po_1p41 l=160 $ 37 kohm, gain near 10 at tt and above 8 at ff_hot
xpr2 prep vdda vss sky130_fd_pr__res_high_po_1p41 l=160 $ matched to xpr1

* PREAMP BAND LIMIT
xpc1 prep vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, pole near 10 MHz with the loads
xpc2 pren vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to xpc1

* LATCH CLOCK BUFFER
* Two stages, so the latch evaluates while comp_clk is high.
xci1n clkb comp_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input load on the clock line
xci1p clkb comp_clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a balanced inverter
xci2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four reset gates
xci2p clki clkb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xci1p

* LATCH TAIL
xsm0 stail clki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak on purpose, slows the common-mode fall so the winner dips less

* LATCH INPUT PAIR
xsm1 dp prep stail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 um2, about 2.7 mV sigma before the preamp gain
xsm2 dn pren stail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matched to xsm1

* LATCH REGENERATION
xsm3 xn xp dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching, speed is not needed
xsm4 xp xn dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xsm3
xsm5 xn xp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos width, pulls the winner back early
xsm6 xp xn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xsm5

* LATCH RESET
xsm7 xp clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in well under the 80 ns low phase
xsm8 xn clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsm7
xsm9 dp clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains so no decision is remembered
xsm10 dn clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsm9

* LATCH OUTPUT BUFFERS
* The NAND latch loads its inputs by an amount that depends on its state, so it is kept off the
* regenerating nodes. Otherwise the previous decision outweighs a millivolt at the inputs.
* The first inverters switch low, below the 0.9 V that the winning node dips to before it recovers.
xsb1n yp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against xsb1p for a low threshold
xsb1p yp xp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xsb2n latp yp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one NAND input and its wire
xsb2p latp yp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width for a balanced inverter
xsb3n yn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsb1n
xsb3p yn xn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsb1p
xsb4n latn yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsb2n
xsb4p latn yn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xsb2p

* NAND LATCH, SET GATE
xhp1 q latn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and its wire
xhp2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhp1
xhn1 q latn hs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, about as strong as xhp1
xhn2 hs qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhn1

* NAND LATCH, RESET GATE
xhp3 qb latp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhp1
xhp4 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhp1
xhn3 qb latp hr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhn1
xhn4 hr q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhn1
.ends
