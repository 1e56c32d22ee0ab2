drain charge, half of array_core stepped between outputs held by sources
.param launch_up=10n launch_down=30n swing=0.1 edge=0.1n skew=0.06n wiring=0
.include cells/bias_gen.spice
.include benches/core_drive.inc

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 31.25u
rref vdda iref 10meg

* LOADS
* wiring is the estimate of the lines inside the core for a schematic run, and stays 0 for the
* extracted core, which carries its own.
* The outputs sit swing apart around the mean level of the board load, so only the drains of the
* switching cells move, by exactly that swing.
vop outp 0 {vdd - 0.05 - swing/2}
von outn 0 {vdd - 0.05 + swing/2}
cwop outp 0 {wiring}
cwon outn 0 {wiring}
rla vdda cala 10k
rlb vdda calb 10k
cwca cala 0 {wiring}
cwcb calb 0 {wiring}

* GATE DRIVE
* Cells 32 to 64 move from outn to outp at launch_up, so their drains jump from the level of outn to
* that of outp. The falling gate leads the rising one by
* skew, so the gates cross near 0.35 V as the latch driver's do. Each gate has its own 1.6 kohm,
* the output resistance of the driver's pull-down at tt, which holds the gate of every conducting
* switch while the outputs settle. The driver's weak pull-up (near 16 kohm) holds only gates of
* switches that are off, 0.1 V above their sources.
* Cells 0 to 31 stay on outp.
vgpheld gpheld 0 0
vgnheld gnheld 0 {vdd}
vgp gpsrc 0 pwl(0 {vdd} {launch_up} {vdd} {launch_up + edge} 0
+ {launch_down + skew} 0 {launch_down + skew + edge} {vdd})
vgn gnsrc 0 pwl(0 0 {launch_up + skew} 0 {launch_up + skew + edge} {vdd}
+ {launch_down} {vdd} {launch_down + edge} 0)

.options reltol=1e-4 klu
.tran 20p 25n

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(gp32) i(vop) i(von)
* The two runs jump the drains by -swing and +swing. The switches' own charge and the timing of the
* current step are the same in both and cancel in their difference.
foreach swing 0.1 -0.1
  alterparam swing = $swing
  reset
  run
end
wrdata core_charge_plus.txt tran1.v(gp32) tran1.i(vop) tran1.i(von)
wrdata core_charge_minus.txt tran2.v(gp32) tran2.i(vop) tran2.i(von)
.endc
.end
