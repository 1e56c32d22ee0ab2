bias kick, half of array_core stepped between outn and outp into the board load
.param launch_up=10n launch_down=1 held_p=1 edge=0.1n skew=0.06n wiring=0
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
rlp vdda outp 50
rln vdda outn 50
cpp outp 0 2p
cpn outn 0 2p
cwop outp 0 {wiring}
cwon outn 0 {wiring}
rla vdda cala 10k
rlb vdda calb 10k
cwca cala 0 {wiring}
cwcb calb 0 {wiring}

* GATE DRIVE
* Cells 32 to 64 move from outn to outp at launch_up. With cells 0 to 31 held on outp that is code
* 128 to 255, which ends on the full output and kicks the bias lines. With them held on outn it is
* code 0 to 128, the same step of the output that ends where a common change of the cell currents
* leaves no trace, so it shows the step's own settling alone. The falling gate leads the rising one by
* skew, so the gates cross near 0.35 V as the latch driver's do. Each gate has its own 1.6 kohm,
* the output resistance of the driver's pull-down at tt, which holds the gate of every conducting
* switch while the outputs settle. The driver's weak pull-up (near 16 kohm) holds only gates of
* switches that are off, 0.1 V above their sources.
vgpheld gpheld 0 {vdd*(1 - held_p)}
vgnheld gnheld 0 {vdd*held_p}
vgp gpsrc 0 pwl(0 {vdd} {launch_up} {vdd} {launch_up + edge} 0
+ {launch_down + skew} 0 {launch_down + skew + edge} {vdd})
vgn gnsrc 0 pwl(0 0 {launch_up + skew} 0 {launch_up + skew + edge} {vdd}
+ {launch_down} {vdd} {launch_down + edge} 0)

.options reltol=1e-4 klu
.tran 50p 210n

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn) v(gp32)

* FINAL LEVELS
* The bias lines are still recovering at the end of each record, so the settled level comes from an
* operating point with the stepped gates at their final levels.
foreach held 1 0
  alterparam held_p = $held
  reset
  run
  let high = v(gp32)[0]
  wrdata core_kick_{$held}.txt v(outp) v(outn) v(gp32)
  alter @vgp[pwl] = [ 0 0 ]
  alter @vgn[pwl] = [ 0 $&high ]
  op
  print v(outp) v(outn) > core_kick_final_{$held}.txt
end
.endc
.end
