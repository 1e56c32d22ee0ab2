sine, 10.9375 MHz at 0 dBFS through the whole DAC and its logic
.param pattern=0 tdelay=0.3n go_at=1 pair_a=0 pair_b=0
.include cells/driver_bank.spice
.include cells/comparator.spice
.include cells/dac_top.spice
.include benches/logic_cosim.spice
.include benches/dac_harness.inc

* CODE SOURCE
xcode clk code0 code1 code2 code3 code4 code5 code6 code7 vddd 0 code_source pattern={pattern}

xdut iref clk clk_en comp_clk on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33
+ on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52
+ on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 on64 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26
+ sa27 sa28 sa29 sa30 sa31 sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39 sa40 sa41 sa42 sa43 sa44 sa45
+ sa46 sa47 sa48 sa49 sa50 sa51 sa52 sa53 sa54 sa55 sa56 sa57 sa58 sa59 sa60 sa61 sa62 sb0 sb1
+ sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21
+ sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31 sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39 sb40
+ sb41 sb42 sb43 sb44 sb45 sb46 sb47 sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55 sb56 sb57 sb58 sb59
+ sb60 sb61 sb62 outp outn q vdda vddd 0 dac_top

* Samples 0 to 63 launch at F_10 (110.05 ns) to F_73, so the record ends at 750.05 ns.
* Device bypass is off, since it moved the residual by 0.7 dB. chgtol=1e-13 reads sfdr_dbc and
* residual_dbc within 0.3 dB of a reltol=1e-5 reference at tt and ss_cold in two thirds of the
* default's iterations. chgtol=1e-12 read them 0.8 dB off at tt (doc/run_time.md).
.options reltol=1e-4 klu bypass=0 chgtol=1e-13
.tran 100p 752n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) i(vdda) i(vddd) i(viref)
run
rusage all
wrdata sine.txt v(outp) v(outn) v(clk) i(vdda) i(vddd) i(viref)
echo "note: power_logic_mw is an OpenSTA estimate on the synthesised netlist with this run's activity"
.endc
.end
