sine of the cut-down DAC for the model, with the cell currents of the same sample
.include cells/driver_bank.spice

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
viref iref_top 0 {vdd}
iref iref_top iref 31.25u
rref iref_top iref 10meg

* CLOCK
* Rising clk edges at 5 ns + k x 10 ns, falling edge F_m at 10.05 ns + m x 10 ns.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vclk_en clk_en_source 0 {vdd}
rclk_en clk_en_source clk_en 200

* CELL SWITCHES
xon clk on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19
+ on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38
+ on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57
+ on58 on59 on60 on61 on62 on63 on64 vddd 0 on_source

* SELECTS
* Low in the transient. The control section raises one at a time for the cell currents.
vsa0 sa0 0 0
vsa1 sa1 0 0
vsa2 sa2 0 0
vsa3 sa3 0 0
vsa4 sa4 0 0
vsa5 sa5 0 0
vsa6 sa6 0 0
vsa7 sa7 0 0
vsa8 sa8 0 0
vsa9 sa9 0 0
vsa10 sa10 0 0
vsa11 sa11 0 0
vsa12 sa12 0 0
vsa13 sa13 0 0
vsa14 sa14 0 0
vsa15 sa15 0 0
vsa16 sa16 0 0
vsa17 sa17 0 0
vsa18 sa18 0 0
vsa19 sa19 0 0
vsa20 sa20 0 0
vsa21 sa21 0 0
vsa22 sa22 0 0
vsa23 sa23 0 0
vsa24 sa24 0 0
vsa25 sa25 0 0
vsa26 sa26 0 0
vsa27 sa27 0 0
vsa28 sa28 0 0
vsa29 sa29 0 0
vsa30 sa30 0 0
vsa31 sa31 0 0
vsa32 sa32 0 0
vsa33 sa33 0 0
vsa34 sa34 0 0
vsa35 sa35 0 0
vsa36 sa36 0 0
vsa37 sa37 0 0
vsa38 sa38 0 0
vsa39 sa39 0 0
vsa40 sa40 0 0
vsa41 sa41 0 0
vsa42 sa42 0 0
vsa43 sa43 0 0
vsa44 sa44 0 0
vsa45 sa45 0 0
vsa46 sa46 0 0
vsa47 sa47 0 0
vsa48 sa48 0 0
vsa49 sa49 0 0
vsa50 sa50 0 0
vsa51 sa51 0 0
vsa52 sa52 0 0
vsa53 sa53 0 0
vsa54 sa54 0 0
vsa55 sa55 0 0
vsa56 sa56 0 0
vsa57 sa57 0 0
vsa58 sa58 0 0
vsa59 sa59 0 0
vsa60 sa60 0 0
vsa61 sa61 0 0
vsa62 sa62 0 0
vsb0 sb0 0 0
vsb1 sb1 0 0
vsb2 sb2 0 0
vsb3 sb3 0 0
vsb4 sb4 0 0
vsb5 sb5 0 0
vsb6 sb6 0 0
vsb7 sb7 0 0
vsb8 sb8 0 0
vsb9 sb9 0 0
vsb10 sb10 0 0
vsb11 sb11 0 0
vsb12 sb12 0 0
vsb13 sb13 0 0
vsb14 sb14 0 0
vsb15 sb15 0 0
vsb16 sb16 0 0
vsb17 sb17 0 0
vsb18 sb18 0 0
vsb19 sb19 0 0
vsb20 sb20 0 0
vsb21 sb21 0 0
vsb22 sb22 0 0
vsb23 sb23 0 0
vsb24 sb24 0 0
vsb25 sb25 0 0
vsb26 sb26 0 0
vsb27 sb27 0 0
vsb28 sb28 0 0
vsb29 sb29 0 0
vsb30 sb30 0 0
vsb31 sb31 0 0
vsb32 sb32 0 0
vsb33 sb33 0 0
vsb34 sb34 0 0
vsb35 sb35 0 0
vsb36 sb36 0 0
vsb37 sb37 0 0
vsb38 sb38 0 0
vsb39 sb39 0 0
vsb40 sb40 0 0
vsb41 sb41 0 0
vsb42 sb42 0 0
vsb43 sb43 0 0
vsb44 sb44 0 0
vsb45 sb45 0 0
vsb46 sb46 0 0
vsb47 sb47 0 0
vsb48 sb48 0 0
vsb49 sb49 0 0
vsb50 sb50 0 0
vsb51 sb51 0 0
vsb52 sb52 0 0
vsb53 sb53 0 0
vsb54 sb54 0 0
vsb55 sb55 0 0
vsb56 sb56 0 0
vsb57 sb57 0 0
vsb58 sb58 0 0
vsb59 sb59 0 0
vsb60 sb60 0 0
vsb61 sb61 0 0
vsb62 sb62 0 0

* CAL LINES
* With no cell selected the comparator's loads hold them at the supply.
vcala cala 0 {vdd}
vcalb calb 0 {vdd}

* DAC WITHOUT COMPARATOR
xbias iref vbn vbc vtail vdda 0 bias_gen
xcore vbn vbc gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35 gp36 gp37
+ gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56
+ gp57 gp58 gp59 gp60 gp61 gp62 gp63 gp64 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12
+ gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50
+ gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63 gn64 ga0 ga1 ga2 ga3 ga4 ga5 ga6
+ ga7 ga8 ga9 ga10 ga11 ga12 ga13 ga14 ga15 ga16 ga17 ga18 ga19 ga20 ga21 ga22 ga23 ga24 ga25 ga26
+ ga27 ga28 ga29 ga30 ga31 ga32 ga33 ga34 ga35 ga36 ga37 ga38 ga39 ga40 ga41 ga42 ga43 ga44 ga45
+ ga46 ga47 ga48 ga49 ga50 ga51 ga52 ga53 ga54 ga55 ga56 ga57 ga58 ga59 ga60 ga61 ga62 gb0 gb1 gb2
+ gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gb16 gb17 gb18 gb19 gb20 gb21 gb22 gb23
+ gb24 gb25 gb26 gb27 gb28 gb29 gb30 gb31 gb32 gb33 gb34 gb35 gb36 gb37 gb38 gb39 gb40 gb41 gb42
+ gb43 gb44 gb45 gb46 gb47 gb48 gb49 gb50 gb51 gb52 gb53 gb54 gb55 gb56 gb57 gb58 gb59 gb60 gb61
+ gb62 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49
+ d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 d64 outp outn cala calb vdda 0 array_core
xdrivers ck on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37
+ on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56
+ on57 on58 on59 on60 on61 on62 on63 on64 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12
+ sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31
+ sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39 sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47 sa48 sa49 sa50
+ sa51 sa52 sa53 sa54 sa55 sa56 sa57 sa58 sa59 sa60 sa61 sa62 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8
+ sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28
+ sb29 sb30 sb31 sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39 sb40 sb41 sb42 sb43 sb44 sb45 sb46 sb47
+ sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55 sb56 sb57 sb58 sb59 sb60 sb61 sb62 gp0 gp1 gp2 gp3 gp4 gp5
+ gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25
+ gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35 gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44
+ gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56 gp57 gp58 gp59 gp60 gp61 gp62 gp63
+ gp64 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19
+ gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34 gn35 gn36 gn37 gn38
+ gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56 gn57
+ gn58 gn59 gn60 gn61 gn62 gn63 gn64 ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13
+ ga14 ga15 ga16 ga17 ga18 ga19 ga20 ga21 ga22 ga23 ga24 ga25 ga26 ga27 ga28 ga29 ga30 ga31 ga32
+ ga33 ga34 ga35 ga36 ga37 ga38 ga39 ga40 ga41 ga42 ga43 ga44 ga45 ga46 ga47 ga48 ga49 ga50 ga51
+ ga52 ga53 ga54 ga55 ga56 ga57 ga58 ga59 ga60 ga61 ga62 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9
+ gb10 gb11 gb12 gb13 gb14 gb15 gb16 gb17 gb18 gb19 gb20 gb21 gb22 gb23 gb24 gb25 gb26 gb27 gb28
+ gb29 gb30 gb31 gb32 gb33 gb34 gb35 gb36 gb37 gb38 gb39 gb40 gb41 gb42 gb43 gb44 gb45 gb46 gb47
+ gb48 gb49 gb50 gb51 gb52 gb53 gb54 gb55 gb56 gb57 gb58 gb59 gb60 gb61 gb62 vddd 0 driver_bank
xclock clk clk_en ck vddd 0 clock_buffer
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwop outp 0 50f
cwon outn 0 50f

* BOARD LOAD
rlp vdda outp 50
rln vdda outn 50
cpp outp 0 2p
cpn outn 0 2p

.subckt on_source clk on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35
+ on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54
+ on55 on56 on57 on58 on59 on60 on61 on62 on63 on64 vddd vss

* CLOCK
ain_clk [%vd(clk vss)] [d_clk] on_in
.model on_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
cin_clk clk vss 5f

* SOURCE
asource [d_clk] [d_on12 d_on11 d_on10 d_on9 d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0
+ d_on25 d_on24 d_on23 d_on22 d_on21 d_on20 d_on19 d_on18 d_on17 d_on16 d_on15 d_on14 d_on13 d_on38
+ d_on37 d_on36 d_on35 d_on34 d_on33 d_on32 d_on31 d_on30 d_on29 d_on28 d_on27 d_on26 d_on51 d_on50
+ d_on49 d_on48 d_on47 d_on46 d_on45 d_on44 d_on43 d_on42 d_on41 d_on40 d_on39 d_on64 d_on63 d_on62
+ d_on61 d_on60 d_on59 d_on58 d_on57 d_on56 d_on55 d_on54 d_on53 d_on52] on_rtl
.model on_rtl d_cosim simulation="$ROOT/build/rtl/on_source.so" delay=0.3n irreversible=2

* OUTPUT BRIDGES
aout_on0 [d_on0] [%vd(x_on0 vss)] on_out
aout_on1 [d_on1] [%vd(x_on1 vss)] on_out
aout_on2 [d_on2] [%vd(x_on2 vss)] on_out
aout_on3 [d_on3] [%vd(x_on3 vss)] on_out
aout_on4 [d_on4] [%vd(x_on4 vss)] on_out
aout_on5 [d_on5] [%vd(x_on5 vss)] on_out
aout_on6 [d_on6] [%vd(x_on6 vss)] on_out
aout_on7 [d_on7] [%vd(x_on7 vss)] on_out
aout_on8 [d_on8] [%vd(x_on8 vss)] on_out
aout_on9 [d_on9] [%vd(x_on9 vss)] on_out
aout_on10 [d_on10] [%vd(x_on10 vss)] on_out
aout_on11 [d_on11] [%vd(x_on11 vss)] on_out
aout_on12 [d_on12] [%vd(x_on12 vss)] on_out
aout_on13 [d_on13] [%vd(x_on13 vss)] on_out
aout_on14 [d_on14] [%vd(x_on14 vss)] on_out
aout_on15 [d_on15] [%vd(x_on15 vss)] on_out
aout_on16 [d_on16] [%vd(x_on16 vss)] on_out
aout_on17 [d_on17] [%vd(x_on17 vss)] on_out
aout_on18 [d_on18] [%vd(x_on18 vss)] on_out
aout_on19 [d_on19] [%vd(x_on19 vss)] on_out
aout_on20 [d_on20] [%vd(x_on20 vss)] on_out
aout_on21 [d_on21] [%vd(x_on21 vss)] on_out
aout_on22 [d_on22] [%vd(x_on22 vss)] on_out
aout_on23 [d_on23] [%vd(x_on23 vss)] on_out
aout_on24 [d_on24] [%vd(x_on24 vss)] on_out
aout_on25 [d_on25] [%vd(x_on25 vss)] on_out
aout_on26 [d_on26] [%vd(x_on26 vss)] on_out
aout_on27 [d_on27] [%vd(x_on27 vss)] on_out
aout_on28 [d_on28] [%vd(x_on28 vss)] on_out
aout_on29 [d_on29] [%vd(x_on29 vss)] on_out
aout_on30 [d_on30] [%vd(x_on30 vss)] on_out
aout_on31 [d_on31] [%vd(x_on31 vss)] on_out
aout_on32 [d_on32] [%vd(x_on32 vss)] on_out
aout_on33 [d_on33] [%vd(x_on33 vss)] on_out
aout_on34 [d_on34] [%vd(x_on34 vss)] on_out
aout_on35 [d_on35] [%vd(x_on35 vss)] on_out
aout_on36 [d_on36] [%vd(x_on36 vss)] on_out
aout_on37 [d_on37] [%vd(x_on37 vss)] on_out
aout_on38 [d_on38] [%vd(x_on38 vss)] on_out
aout_on39 [d_on39] [%vd(x_on39 vss)] on_out
aout_on40 [d_on40] [%vd(x_on40 vss)] on_out
aout_on41 [d_on41] [%vd(x_on41 vss)] on_out
aout_on42 [d_on42] [%vd(x_on42 vss)] on_out
aout_on43 [d_on43] [%vd(x_on43 vss)] on_out
aout_on44 [d_on44] [%vd(x_on44 vss)] on_out
aout_on45 [d_on45] [%vd(x_on45 vss)] on_out
aout_on46 [d_on46] [%vd(x_on46 vss)] on_out
aout_on47 [d_on47] [%vd(x_on47 vss)] on_out
aout_on48 [d_on48] [%vd(x_on48 vss)] on_out
aout_on49 [d_on49] [%vd(x_on49 vss)] on_out
aout_on50 [d_on50] [%vd(x_on50 vss)] on_out
aout_on51 [d_on51] [%vd(x_on51 vss)] on_out
aout_on52 [d_on52] [%vd(x_on52 vss)] on_out
aout_on53 [d_on53] [%vd(x_on53 vss)] on_out
aout_on54 [d_on54] [%vd(x_on54 vss)] on_out
aout_on55 [d_on55] [%vd(x_on55 vss)] on_out
aout_on56 [d_on56] [%vd(x_on56 vss)] on_out
aout_on57 [d_on57] [%vd(x_on57 vss)] on_out
aout_on58 [d_on58] [%vd(x_on58 vss)] on_out
aout_on59 [d_on59] [%vd(x_on59 vss)] on_out
aout_on60 [d_on60] [%vd(x_on60 vss)] on_out
aout_on61 [d_on61] [%vd(x_on61 vss)] on_out
aout_on62 [d_on62] [%vd(x_on62 vss)] on_out
aout_on63 [d_on63] [%vd(x_on63 vss)] on_out
aout_on64 [d_on64] [%vd(x_on64 vss)] on_out
.model on_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
rout_on0 x_on0 on0 200
rout_on1 x_on1 on1 200
rout_on2 x_on2 on2 200
rout_on3 x_on3 on3 200
rout_on4 x_on4 on4 200
rout_on5 x_on5 on5 200
rout_on6 x_on6 on6 200
rout_on7 x_on7 on7 200
rout_on8 x_on8 on8 200
rout_on9 x_on9 on9 200
rout_on10 x_on10 on10 200
rout_on11 x_on11 on11 200
rout_on12 x_on12 on12 200
rout_on13 x_on13 on13 200
rout_on14 x_on14 on14 200
rout_on15 x_on15 on15 200
rout_on16 x_on16 on16 200
rout_on17 x_on17 on17 200
rout_on18 x_on18 on18 200
rout_on19 x_on19 on19 200
rout_on20 x_on20 on20 200
rout_on21 x_on21 on21 200
rout_on22 x_on22 on22 200
rout_on23 x_on23 on23 200
rout_on24 x_on24 on24 200
rout_on25 x_on25 on25 200
rout_on26 x_on26 on26 200
rout_on27 x_on27 on27 200
rout_on28 x_on28 on28 200
rout_on29 x_on29 on29 200
rout_on30 x_on30 on30 200
rout_on31 x_on31 on31 200
rout_on32 x_on32 on32 200
rout_on33 x_on33 on33 200
rout_on34 x_on34 on34 200
rout_on35 x_on35 on35 200
rout_on36 x_on36 on36 200
rout_on37 x_on37 on37 200
rout_on38 x_on38 on38 200
rout_on39 x_on39 on39 200
rout_on40 x_on40 on40 200
rout_on41 x_on41 on41 200
rout_on42 x_on42 on42 200
rout_on43 x_on43 on43 200
rout_on44 x_on44 on44 200
rout_on45 x_on45 on45 200
rout_on46 x_on46 on46 200
rout_on47 x_on47 on47 200
rout_on48 x_on48 on48 200
rout_on49 x_on49 on49 200
rout_on50 x_on50 on50 200
rout_on51 x_on51 on51 200
rout_on52 x_on52 on52 200
rout_on53 x_on53 on53 200
rout_on54 x_on54 on54 200
rout_on55 x_on55 on55 200
rout_on56 x_on56 on56 200
rout_on57 x_on57 on57 200
rout_on58 x_on58 on58 200
rout_on59 x_on59 on59 200
rout_on60 x_on60 on60 200
rout_on61 x_on61 on61 200
rout_on62 x_on62 on62 200
rout_on63 x_on63 on63 200
rout_on64 x_on64 on64 200
.ends on_source

* LATCH START
* The drivers' masters hold their state while clk is low, so the transient's operating point
* could leave any cell on outp under mismatch. They start at 0, as on[] does. A nodeset would do
* the same but made each of the control section's operating points five times slower.
.ic v(xdrivers.xdrv0.m)=0 v(xdrivers.xdrv1.m)=0 v(xdrivers.xdrv2.m)=0 v(xdrivers.xdrv3.m)=0
+ v(xdrivers.xdrv4.m)=0 v(xdrivers.xdrv5.m)=0 v(xdrivers.xdrv6.m)=0 v(xdrivers.xdrv7.m)=0
+ v(xdrivers.xdrv8.m)=0 v(xdrivers.xdrv9.m)=0 v(xdrivers.xdrv10.m)=0 v(xdrivers.xdrv11.m)=0
+ v(xdrivers.xdrv12.m)=0 v(xdrivers.xdrv13.m)=0 v(xdrivers.xdrv14.m)=0 v(xdrivers.xdrv15.m)=0
+ v(xdrivers.xdrv16.m)=0 v(xdrivers.xdrv17.m)=0 v(xdrivers.xdrv18.m)=0 v(xdrivers.xdrv19.m)=0
+ v(xdrivers.xdrv20.m)=0 v(xdrivers.xdrv21.m)=0 v(xdrivers.xdrv22.m)=0 v(xdrivers.xdrv23.m)=0
+ v(xdrivers.xdrv24.m)=0 v(xdrivers.xdrv25.m)=0 v(xdrivers.xdrv26.m)=0 v(xdrivers.xdrv27.m)=0
+ v(xdrivers.xdrv28.m)=0 v(xdrivers.xdrv29.m)=0 v(xdrivers.xdrv30.m)=0 v(xdrivers.xdrv31.m)=0
+ v(xdrivers.xdrv32.m)=0 v(xdrivers.xdrv33.m)=0 v(xdrivers.xdrv34.m)=0 v(xdrivers.xdrv35.m)=0
+ v(xdrivers.xdrv36.m)=0 v(xdrivers.xdrv37.m)=0 v(xdrivers.xdrv38.m)=0 v(xdrivers.xdrv39.m)=0
+ v(xdrivers.xdrv40.m)=0 v(xdrivers.xdrv41.m)=0 v(xdrivers.xdrv42.m)=0 v(xdrivers.xdrv43.m)=0
+ v(xdrivers.xdrv44.m)=0 v(xdrivers.xdrv45.m)=0 v(xdrivers.xdrv46.m)=0 v(xdrivers.xdrv47.m)=0
+ v(xdrivers.xdrv48.m)=0 v(xdrivers.xdrv49.m)=0 v(xdrivers.xdrv50.m)=0 v(xdrivers.xdrv51.m)=0
+ v(xdrivers.xdrv52.m)=0 v(xdrivers.xdrv53.m)=0 v(xdrivers.xdrv54.m)=0 v(xdrivers.xdrv55.m)=0
+ v(xdrivers.xdrv56.m)=0 v(xdrivers.xdrv57.m)=0 v(xdrivers.xdrv58.m)=0 v(xdrivers.xdrv59.m)=0
+ v(xdrivers.xdrv60.m)=0 v(xdrivers.xdrv61.m)=0 v(xdrivers.xdrv62.m)=0 v(xdrivers.xdrv63.m)=0
+ v(xdrivers.xdrv64.m)=0

* Entry m of on_source reaches the drivers at falling edge F_(m+1). Codes 0 to 3 are taken at
* F_1 to F_4, samples -2 and -1 of the sine at F_5 and F_6, and samples 0 to 63 at F_7 (80.05 ns)
* to F_70, so the record ends at 720.05 ns. The solver settings are the sine bench's.
.options reltol=1e-4 klu bypass=0 chgtol=1e-13
.tran 100p 722n

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) i(vcala)
let supply = @vdda[dc]

* UNARY CELL CURRENTS
* One cell at a time flows into cala, held near the mean level of the outputs.
alter vcala dc = 1.75
let cell = 0
while cell < 63
  alter vsa$&cell dc = supply
  op
  let unary$&cell = -i(vcala)
  if cell = 0
    print unary0 > cell_currents.txt
  else
    print unary$&cell >> cell_currents.txt
  end
  alter vsa$&cell dc = 0
  let cell = cell + 1
end

* OUTPUT CONDUCTANCE
* Every unary cell on cala at two levels.
let cell = 0
while cell < 63
  alter vsa$&cell dc = supply
  let cell = cell + 1
end
alter vcala dc = 1.70
op
let all_1v70 = -i(vcala)
print all_1v70 >> cell_currents.txt
alter vcala dc = 1.80
op
let all_1v80 = -i(vcala)
print all_1v80 >> cell_currents.txt
rusage all

* SINE
let cell = 0
while cell < 63
  alter vsa$&cell dc = 0
  let cell = cell + 1
end
alter vcala dc = supply
run
rusage all
wrdata model_sine.txt v(outp) v(outn) v(clk)
.endc
.end
