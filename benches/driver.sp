driver slice, crossing of the switch gates and the drain of cell 0 in array_core
xbias iref vbn vbc vtail vdda 0 bias_gen
xclk clkin vddd ck vddd 0 clock_buffer
xdrv on ck 0 0 gp0 gn0 ga0 gb0 vddd 0 latch_driver

* CORE
* Cell 0 is driven; every other cell sits on outn with its cal switches off, as at code 0.
xcore vbn vbc gp0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda gn0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ga0 vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda gb0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40
+ d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 d64
+ outp outn cala calb vdda 0 array_core

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 31.25u
rref vdda iref 10meg

* LOADS
* the other 64 driver clocks and the clock wire
cck ck 0 0.6p
* gate wiring up to the core, as in driver_bank
cwgp gp0 0 1f
cwgn gn0 0 1f
cwga ga0 0 1f
cwgb gb0 0 1f
rlp vdda outp 50
rln vdda outn 50
cpp outp 0 2p
cpn outn 0 2p
rla vdda cala 10k
rlb vdda calb 10k

* STIMULUS
vclk clksrc 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
rclk clksrc clkin 50
von onsrc 0 pulse(0 {vdd} 13n 0.2n 0.2n 19.8n 40n)
ron onsrc on 200

.options reltol=1e-4
.tran 5p 60n
.control
set wr_singlescale
set wr_vecnames
save v(clkin) v(gp0) v(gn0) v(d0)
run
wrdata driver.txt v(clkin) v(gp0) v(gn0) v(d0)
.endc
.end
