driver slice, crossing of the switch gates and the drain of one core cell
.include cells/core_slice.spice
xbias iref vbn vbc vtail vdda 0 bias_gen
xclk clkin vddd ck vddd 0 clock_buffer
xdrv on ck 0 0 gp0 gn0 ga0 gb0 vddd 0 latch_driver
.include benches/bias_load.inc

* CELL 0 OF THE CORE
xcell vbn vbc gp0 gn0 ga0 gb0 d0 outp outn cala calb vdda 0 core_slice

* SUPPLIES AND REFERENCE
* vdd is the drivers' supply, and a corner with split supplies sets vdda_v apart.
.param vdda_v={vdd}
vdda vdda 0 {vdda_v}
vddd vddd 0 {vdd}
iref vdda iref 31.25u
rref vdda iref 10meg

* LOADS
* the other 64 driver clocks and the clock wire
cck ck 0 0.6p
* gate wiring up to the core, from the extraction of driver_bank
cwgp gp0 0 4.5f
cwgn gn0 0 4.5f
cwga ga0 0 2f
cwgb gb0 0 2f
rlp vdda outp 50
rln vdda outn 50
* the other 62.75 units of the array, on outn as at code 0
iothers outn 0 1.961m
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
save v(clkin) v(gp0) v(gn0) v(d0) v(cala) v(vdda)
run
wrdata driver.txt v(clkin) v(gp0) v(gn0) v(d0) v(cala) v(vdda)
.endc
.end
