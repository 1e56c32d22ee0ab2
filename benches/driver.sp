driver slice, crossing of the switch gates and the drain at one cell
xbias iref vbn vbc vtail vdda 0 bias_gen
xclk clkin vddd ck vddd 0 clock_buffer
xdrv on ck 0 0 gp gn ga gb vddd 0 latch_driver
xsw d gp gn ga gb outp outn cala calb vdda switch_quad
xcas d vbc ns 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa ns vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb ns vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 31.25u
rref vdda iref 10meg

* LOADS
* the other 64 driver clocks and the clock wire
cck ck 0 0.6p
rlp vdda outp 50
rln vdda outn 50
cpp outp 0 2p
cpn outn 0 2p
rla vdda cala 10k
rlb vdda calb 10k
cgn vbn 0 1.6p
cgc vbc 0 0.9p

* STIMULUS
vclk clksrc 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
rclk clksrc clkin 50
von onsrc 0 pulse(0 {vdd} 13n 0.2n 0.2n 19.8n 40n)
ron onsrc on 200

.options reltol=1e-4
.tran 5p 60n
.control
run
let half = v(vddd)[0]/2
meas tran tck when v(clkin)=$&half fall=2
meas tran tgp when v(gp)=$&half fall=1
meas tran tgn when v(gn)=$&half rise=1
meas tran tcross when v(gp)=v(gn) cross=1 from=14n
meas tran vcross find v(gp) at=tcross
meas tran vdmin min v(d) from=14n to=40n
meas tran tgp2 when v(gp)=$&half rise=1
meas tran tcross2 when v(gp)=v(gn) cross=2 from=14n
meas tran vcross2 find v(gp) at=tcross2
let delay = (tgp - tck)*1e9
let cross_v = max(vcross, vcross2)
echo "driver_delay_ns = $&delay"
echo "crossing_v = $&cross_v"
echo "drain_min_v = $&vdmin"
.endc
.end
