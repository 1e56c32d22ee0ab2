model step, array_core stepped from code 0 to 255 and back into the board load
.param launch_up=10n launch_down=50n edge=0.1n skew=0.06n wiring=0
.include cells/bias_gen.spice
.include benches/core_drive.inc

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 31.25u
rref vdda iref 10meg

* LOADS
* wiring stays 0 for the extracted core, which carries its own.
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
* Every cell moves from outn to outp at launch_up and back at launch_down, each level held 40 ns as
* in the step bench. The gate edges and their 1.6 kohm are those of the kick and charge runs that
* the model is fitted on.
vgp gpsrc 0 pwl(0 {vdd} {launch_up} {vdd} {launch_up + edge} 0
+ {launch_down + skew} 0 {launch_down + skew + edge} {vdd})
vgn gnsrc 0 pwl(0 0 {launch_up + skew} 0 {launch_up + skew + edge} {vdd}
+ {launch_down} {vdd} {launch_down + edge} 0)
vtiep gpheld gpsrc 0
vtien gnheld gnsrc 0

.options reltol=1e-4 klu
.tran 50p 90n

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn) v(gp32) v(gn32)
run
rusage all
wrdata model_step.txt v(outp) v(outn) v(gp32) v(gn32)
.endc
.end
