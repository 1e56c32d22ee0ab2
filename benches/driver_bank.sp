driver bank alone, gate crossing and ck-to-gate delay of all 65 columns
.param period=10n ramp=0.1n ron=200

* The selects sa and sb are held at vss, so every column drives its out switches and the cal
* gates stay high.
xdut ck on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21
+ on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42
+ on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63
+ on64 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14
+ gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35
+ gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56
+ gp57 gp58 gp59 gp60 gp61 gp62 gp63 gp64 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14
+ gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34 gn35
+ gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56
+ gn57 gn58 gn59 gn60 gn61 gn62 gn63 gn64 ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 ga14
+ ga15 ga16 ga17 ga18 ga19 ga20 ga21 ga22 ga23 ga24 ga25 ga26 ga27 ga28 ga29 ga30 ga31 ga32 ga33 ga34 ga35
+ ga36 ga37 ga38 ga39 ga40 ga41 ga42 ga43 ga44 ga45 ga46 ga47 ga48 ga49 ga50 ga51 ga52 ga53 ga54 ga55 ga56
+ ga57 ga58 ga59 ga60 ga61 ga62 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15 gb16
+ gb17 gb18 gb19 gb20 gb21 gb22 gb23 gb24 gb25 gb26 gb27 gb28 gb29 gb30 gb31 gb32 gb33 gb34 gb35 gb36 gb37
+ gb38 gb39 gb40 gb41 gb42 gb43 gb44 gb45 gb46 gb47 gb48 gb49 gb50 gb51 gb52 gb53 gb54 gb55 gb56 gb57 gb58
+ gb59 gb60 gb61 gb62 vddd 0 driver_bank

* SUPPLY
vddd vddd 0 {vdd}

* CLOCK
* clock_buffer drives ck as on the chip, from bench clk edges through 50 ohm. A resistor cannot stand
* in for it: 300 ohm into 0.6 pF matches its 0.40 ns rise at tt but gives a 0.40 ns fall where it
* gives 0.26 ns, and the delay is counted from the falling edge at the port.
.include cells/clock_buffer.spice
xclock clk vddd ck vddd 0 clock_buffer
vclk clksrc 0 pulse(0 {vdd} 0 {ramp} {ramp} {period/2 - ramp} {period})
rclk clksrc clk 50

* CODES
* Launched at the falling ck edges 5n + k period, the first of which sets code 0 in every column.
* Then all columns turn on, the odd ones turn off, and even and odd swap, so every column switches
* both ways, once beside neighbours that move alike and once against them.
veven even 0 pwl(0 0 11n 0 {11n + ramp} {vdd} 31n {vdd} {31n + ramp} 0)
vodd odd 0 pwl(0 0 11n 0 {11n + ramp} {vdd} 21n {vdd} {21n + ramp} 0 31n 0 {31n + ramp} {vdd})
ron0 even on0 {ron}
ron1 odd on1 {ron}
ron2 even on2 {ron}
ron3 odd on3 {ron}
ron4 even on4 {ron}
ron5 odd on5 {ron}
ron6 even on6 {ron}
ron7 odd on7 {ron}
ron8 even on8 {ron}
ron9 odd on9 {ron}
ron10 even on10 {ron}
ron11 odd on11 {ron}
ron12 even on12 {ron}
ron13 odd on13 {ron}
ron14 even on14 {ron}
ron15 odd on15 {ron}
ron16 even on16 {ron}
ron17 odd on17 {ron}
ron18 even on18 {ron}
ron19 odd on19 {ron}
ron20 even on20 {ron}
ron21 odd on21 {ron}
ron22 even on22 {ron}
ron23 odd on23 {ron}
ron24 even on24 {ron}
ron25 odd on25 {ron}
ron26 even on26 {ron}
ron27 odd on27 {ron}
ron28 even on28 {ron}
ron29 odd on29 {ron}
ron30 even on30 {ron}
ron31 odd on31 {ron}
ron32 even on32 {ron}
ron33 odd on33 {ron}
ron34 even on34 {ron}
ron35 odd on35 {ron}
ron36 even on36 {ron}
ron37 odd on37 {ron}
ron38 even on38 {ron}
ron39 odd on39 {ron}
ron40 even on40 {ron}
ron41 odd on41 {ron}
ron42 even on42 {ron}
ron43 odd on43 {ron}
ron44 even on44 {ron}
ron45 odd on45 {ron}
ron46 even on46 {ron}
ron47 odd on47 {ron}
ron48 even on48 {ron}
ron49 odd on49 {ron}
ron50 even on50 {ron}
ron51 odd on51 {ron}
ron52 even on52 {ron}
ron53 odd on53 {ron}
ron54 even on54 {ron}
ron55 odd on55 {ron}
ron56 even on56 {ron}
ron57 odd on57 {ron}
ron58 even on58 {ron}
ron59 odd on59 {ron}
ron60 even on60 {ron}
ron61 odd on61 {ron}
ron62 even on62 {ron}
ron63 odd on63 {ron}
ron64 even on64 {ron}

* SWITCH GATE LOADS
* the gate of a 1/0.15 pfet switch, 1.0 fF (1.84 fC for a 1.8 V swing at tt with its source at 1.7 V),
* plus the wiring of its line in the extracted array_core (gp 0.77 fF, gn 1.16 fF, ga 1.43 fF, gb 1.77 fF)
cgp0 gp0 0 1.8f
cgp1 gp1 0 1.8f
cgp2 gp2 0 1.8f
cgp3 gp3 0 1.8f
cgp4 gp4 0 1.8f
cgp5 gp5 0 1.8f
cgp6 gp6 0 1.8f
cgp7 gp7 0 1.8f
cgp8 gp8 0 1.8f
cgp9 gp9 0 1.8f
cgp10 gp10 0 1.8f
cgp11 gp11 0 1.8f
cgp12 gp12 0 1.8f
cgp13 gp13 0 1.8f
cgp14 gp14 0 1.8f
cgp15 gp15 0 1.8f
cgp16 gp16 0 1.8f
cgp17 gp17 0 1.8f
cgp18 gp18 0 1.8f
cgp19 gp19 0 1.8f
cgp20 gp20 0 1.8f
cgp21 gp21 0 1.8f
cgp22 gp22 0 1.8f
cgp23 gp23 0 1.8f
cgp24 gp24 0 1.8f
cgp25 gp25 0 1.8f
cgp26 gp26 0 1.8f
cgp27 gp27 0 1.8f
cgp28 gp28 0 1.8f
cgp29 gp29 0 1.8f
cgp30 gp30 0 1.8f
cgp31 gp31 0 1.8f
cgp32 gp32 0 1.8f
cgp33 gp33 0 1.8f
cgp34 gp34 0 1.8f
cgp35 gp35 0 1.8f
cgp36 gp36 0 1.8f
cgp37 gp37 0 1.8f
cgp38 gp38 0 1.8f
cgp39 gp39 0 1.8f
cgp40 gp40 0 1.8f
cgp41 gp41 0 1.8f
cgp42 gp42 0 1.8f
cgp43 gp43 0 1.8f
cgp44 gp44 0 1.8f
cgp45 gp45 0 1.8f
cgp46 gp46 0 1.8f
cgp47 gp47 0 1.8f
cgp48 gp48 0 1.8f
cgp49 gp49 0 1.8f
cgp50 gp50 0 1.8f
cgp51 gp51 0 1.8f
cgp52 gp52 0 1.8f
cgp53 gp53 0 1.8f
cgp54 gp54 0 1.8f
cgp55 gp55 0 1.8f
cgp56 gp56 0 1.8f
cgp57 gp57 0 1.8f
cgp58 gp58 0 1.8f
cgp59 gp59 0 1.8f
cgp60 gp60 0 1.8f
cgp61 gp61 0 1.8f
cgp62 gp62 0 1.8f
cgp63 gp63 0 1.8f
cgp64 gp64 0 1.8f
cgn0 gn0 0 2.2f
cgn1 gn1 0 2.2f
cgn2 gn2 0 2.2f
cgn3 gn3 0 2.2f
cgn4 gn4 0 2.2f
cgn5 gn5 0 2.2f
cgn6 gn6 0 2.2f
cgn7 gn7 0 2.2f
cgn8 gn8 0 2.2f
cgn9 gn9 0 2.2f
cgn10 gn10 0 2.2f
cgn11 gn11 0 2.2f
cgn12 gn12 0 2.2f
cgn13 gn13 0 2.2f
cgn14 gn14 0 2.2f
cgn15 gn15 0 2.2f
cgn16 gn16 0 2.2f
cgn17 gn17 0 2.2f
cgn18 gn18 0 2.2f
cgn19 gn19 0 2.2f
cgn20 gn20 0 2.2f
cgn21 gn21 0 2.2f
cgn22 gn22 0 2.2f
cgn23 gn23 0 2.2f
cgn24 gn24 0 2.2f
cgn25 gn25 0 2.2f
cgn26 gn26 0 2.2f
cgn27 gn27 0 2.2f
cgn28 gn28 0 2.2f
cgn29 gn29 0 2.2f
cgn30 gn30 0 2.2f
cgn31 gn31 0 2.2f
cgn32 gn32 0 2.2f
cgn33 gn33 0 2.2f
cgn34 gn34 0 2.2f
cgn35 gn35 0 2.2f
cgn36 gn36 0 2.2f
cgn37 gn37 0 2.2f
cgn38 gn38 0 2.2f
cgn39 gn39 0 2.2f
cgn40 gn40 0 2.2f
cgn41 gn41 0 2.2f
cgn42 gn42 0 2.2f
cgn43 gn43 0 2.2f
cgn44 gn44 0 2.2f
cgn45 gn45 0 2.2f
cgn46 gn46 0 2.2f
cgn47 gn47 0 2.2f
cgn48 gn48 0 2.2f
cgn49 gn49 0 2.2f
cgn50 gn50 0 2.2f
cgn51 gn51 0 2.2f
cgn52 gn52 0 2.2f
cgn53 gn53 0 2.2f
cgn54 gn54 0 2.2f
cgn55 gn55 0 2.2f
cgn56 gn56 0 2.2f
cgn57 gn57 0 2.2f
cgn58 gn58 0 2.2f
cgn59 gn59 0 2.2f
cgn60 gn60 0 2.2f
cgn61 gn61 0 2.2f
cgn62 gn62 0 2.2f
cgn63 gn63 0 2.2f
cgn64 gn64 0 2.2f
cga0 ga0 0 2.4f
cga1 ga1 0 2.4f
cga2 ga2 0 2.4f
cga3 ga3 0 2.4f
cga4 ga4 0 2.4f
cga5 ga5 0 2.4f
cga6 ga6 0 2.4f
cga7 ga7 0 2.4f
cga8 ga8 0 2.4f
cga9 ga9 0 2.4f
cga10 ga10 0 2.4f
cga11 ga11 0 2.4f
cga12 ga12 0 2.4f
cga13 ga13 0 2.4f
cga14 ga14 0 2.4f
cga15 ga15 0 2.4f
cga16 ga16 0 2.4f
cga17 ga17 0 2.4f
cga18 ga18 0 2.4f
cga19 ga19 0 2.4f
cga20 ga20 0 2.4f
cga21 ga21 0 2.4f
cga22 ga22 0 2.4f
cga23 ga23 0 2.4f
cga24 ga24 0 2.4f
cga25 ga25 0 2.4f
cga26 ga26 0 2.4f
cga27 ga27 0 2.4f
cga28 ga28 0 2.4f
cga29 ga29 0 2.4f
cga30 ga30 0 2.4f
cga31 ga31 0 2.4f
cga32 ga32 0 2.4f
cga33 ga33 0 2.4f
cga34 ga34 0 2.4f
cga35 ga35 0 2.4f
cga36 ga36 0 2.4f
cga37 ga37 0 2.4f
cga38 ga38 0 2.4f
cga39 ga39 0 2.4f
cga40 ga40 0 2.4f
cga41 ga41 0 2.4f
cga42 ga42 0 2.4f
cga43 ga43 0 2.4f
cga44 ga44 0 2.4f
cga45 ga45 0 2.4f
cga46 ga46 0 2.4f
cga47 ga47 0 2.4f
cga48 ga48 0 2.4f
cga49 ga49 0 2.4f
cga50 ga50 0 2.4f
cga51 ga51 0 2.4f
cga52 ga52 0 2.4f
cga53 ga53 0 2.4f
cga54 ga54 0 2.4f
cga55 ga55 0 2.4f
cga56 ga56 0 2.4f
cga57 ga57 0 2.4f
cga58 ga58 0 2.4f
cga59 ga59 0 2.4f
cga60 ga60 0 2.4f
cga61 ga61 0 2.4f
cga62 ga62 0 2.4f
cgb0 gb0 0 2.8f
cgb1 gb1 0 2.8f
cgb2 gb2 0 2.8f
cgb3 gb3 0 2.8f
cgb4 gb4 0 2.8f
cgb5 gb5 0 2.8f
cgb6 gb6 0 2.8f
cgb7 gb7 0 2.8f
cgb8 gb8 0 2.8f
cgb9 gb9 0 2.8f
cgb10 gb10 0 2.8f
cgb11 gb11 0 2.8f
cgb12 gb12 0 2.8f
cgb13 gb13 0 2.8f
cgb14 gb14 0 2.8f
cgb15 gb15 0 2.8f
cgb16 gb16 0 2.8f
cgb17 gb17 0 2.8f
cgb18 gb18 0 2.8f
cgb19 gb19 0 2.8f
cgb20 gb20 0 2.8f
cgb21 gb21 0 2.8f
cgb22 gb22 0 2.8f
cgb23 gb23 0 2.8f
cgb24 gb24 0 2.8f
cgb25 gb25 0 2.8f
cgb26 gb26 0 2.8f
cgb27 gb27 0 2.8f
cgb28 gb28 0 2.8f
cgb29 gb29 0 2.8f
cgb30 gb30 0 2.8f
cgb31 gb31 0 2.8f
cgb32 gb32 0 2.8f
cgb33 gb33 0 2.8f
cgb34 gb34 0 2.8f
cgb35 gb35 0 2.8f
cgb36 gb36 0 2.8f
cgb37 gb37 0 2.8f
cgb38 gb38 0 2.8f
cgb39 gb39 0 2.8f
cgb40 gb40 0 2.8f
cgb41 gb41 0 2.8f
cgb42 gb42 0 2.8f
cgb43 gb43 0 2.8f
cgb44 gb44 0 2.8f
cgb45 gb45 0 2.8f
cgb46 gb46 0 2.8f
cgb47 gb47 0 2.8f
cgb48 gb48 0 2.8f
cgb49 gb49 0 2.8f
cgb50 gb50 0 2.8f
cgb51 gb51 0 2.8f
cgb52 gb52 0 2.8f
cgb53 gb53 0 2.8f
cgb54 gb54 0 2.8f
cgb55 gb55 0 2.8f
cgb56 gb56 0 2.8f
cgb57 gb57 0 2.8f
cgb58 gb58 0 2.8f
cgb59 gb59 0 2.8f
cgb60 gb60 0 2.8f
cgb61 gb61 0 2.8f
cgb62 gb62 0 2.8f

* Steps of at most 50 ps between the edges. Against 20 ps on the extracted bank at tt, crossing_v
* moved by 6 mV and ck_delay_ns by 1 ps, at half the CPU time. With reltol 1e-3 or 100 ps steps the
* crossing moved by 10 to 17 mV.
.options reltol=1e-4
.tran 20p 37n 0 50p
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(on0) v(gp0) v(gn0) v(on1) v(gp1) v(gn1) v(on2) v(gp2) v(gn2) v(on3) v(gp3) v(gn3) v(on4) v(gp4)
+ v(gn4) v(on5) v(gp5) v(gn5) v(on6) v(gp6) v(gn6) v(on7) v(gp7) v(gn7) v(on8) v(gp8) v(gn8) v(on9) v(gp9)
+ v(gn9) v(on10) v(gp10) v(gn10) v(on11) v(gp11) v(gn11) v(on12) v(gp12) v(gn12) v(on13) v(gp13) v(gn13)
+ v(on14) v(gp14) v(gn14) v(on15) v(gp15) v(gn15) v(on16) v(gp16) v(gn16) v(on17) v(gp17) v(gn17) v(on18)
+ v(gp18) v(gn18) v(on19) v(gp19) v(gn19) v(on20) v(gp20) v(gn20) v(on21) v(gp21) v(gn21) v(on22) v(gp22)
+ v(gn22) v(on23) v(gp23) v(gn23) v(on24) v(gp24) v(gn24) v(on25) v(gp25) v(gn25) v(on26) v(gp26) v(gn26)
+ v(on27) v(gp27) v(gn27) v(on28) v(gp28) v(gn28) v(on29) v(gp29) v(gn29) v(on30) v(gp30) v(gn30) v(on31)
+ v(gp31) v(gn31) v(on32) v(gp32) v(gn32) v(on33) v(gp33) v(gn33) v(on34) v(gp34) v(gn34) v(on35) v(gp35)
+ v(gn35) v(on36) v(gp36) v(gn36) v(on37) v(gp37) v(gn37) v(on38) v(gp38) v(gn38) v(on39) v(gp39) v(gn39)
+ v(on40) v(gp40) v(gn40) v(on41) v(gp41) v(gn41) v(on42) v(gp42) v(gn42) v(on43) v(gp43) v(gn43) v(on44)
+ v(gp44) v(gn44) v(on45) v(gp45) v(gn45) v(on46) v(gp46) v(gn46) v(on47) v(gp47) v(gn47) v(on48) v(gp48)
+ v(gn48) v(on49) v(gp49) v(gn49) v(on50) v(gp50) v(gn50) v(on51) v(gp51) v(gn51) v(on52) v(gp52) v(gn52)
+ v(on53) v(gp53) v(gn53) v(on54) v(gp54) v(gn54) v(on55) v(gp55) v(gn55) v(on56) v(gp56) v(gn56) v(on57)
+ v(gp57) v(gn57) v(on58) v(gp58) v(gn58) v(on59) v(gp59) v(gn59) v(on60) v(gp60) v(gn60) v(on61) v(gp61)
+ v(gn61) v(on62) v(gp62) v(gn62) v(on63) v(gp63) v(gn63) v(on64) v(gp64) v(gn64)
run
linearize
wrdata driver_bank.txt v(ck) v(on0) v(gp0) v(gn0) v(on1) v(gp1) v(gn1) v(on2) v(gp2) v(gn2) v(on3) v(gp3)
+ v(gn3) v(on4) v(gp4) v(gn4) v(on5) v(gp5) v(gn5) v(on6) v(gp6) v(gn6) v(on7) v(gp7) v(gn7) v(on8) v(gp8)
+ v(gn8) v(on9) v(gp9) v(gn9) v(on10) v(gp10) v(gn10) v(on11) v(gp11) v(gn11) v(on12) v(gp12) v(gn12) v(on13)
+ v(gp13) v(gn13) v(on14) v(gp14) v(gn14) v(on15) v(gp15) v(gn15) v(on16) v(gp16) v(gn16) v(on17) v(gp17)
+ v(gn17) v(on18) v(gp18) v(gn18) v(on19) v(gp19) v(gn19) v(on20) v(gp20) v(gn20) v(on21) v(gp21) v(gn21)
+ v(on22) v(gp22) v(gn22) v(on23) v(gp23) v(gn23) v(on24) v(gp24) v(gn24) v(on25) v(gp25) v(gn25) v(on26)
+ v(gp26) v(gn26) v(on27) v(gp27) v(gn27) v(on28) v(gp28) v(gn28) v(on29) v(gp29) v(gn29) v(on30) v(gp30)
+ v(gn30) v(on31) v(gp31) v(gn31) v(on32) v(gp32) v(gn32) v(on33) v(gp33) v(gn33) v(on34) v(gp34) v(gn34)
+ v(on35) v(gp35) v(gn35) v(on36) v(gp36) v(gn36) v(on37) v(gp37) v(gn37) v(on38) v(gp38) v(gn38) v(on39)
+ v(gp39) v(gn39) v(on40) v(gp40) v(gn40) v(on41) v(gp41) v(gn41) v(on42) v(gp42) v(gn42) v(on43) v(gp43)
+ v(gn43) v(on44) v(gp44) v(gn44) v(on45) v(gp45) v(gn45) v(on46) v(gp46) v(gn46) v(on47) v(gp47) v(gn47)
+ v(on48) v(gp48) v(gn48) v(on49) v(gp49) v(gn49) v(on50) v(gp50) v(gn50) v(on51) v(gp51) v(gn51) v(on52)
+ v(gp52) v(gn52) v(on53) v(gp53) v(gn53) v(on54) v(gp54) v(gn54) v(on55) v(gp55) v(gn55) v(on56) v(gp56)
+ v(gn56) v(on57) v(gp57) v(gn57) v(on58) v(gp58) v(gn58) v(on59) v(gp59) v(gn59) v(on60) v(gp60) v(gn60)
+ v(on61) v(gp61) v(gn61) v(on62) v(gp62) v(gn62) v(on63) v(gp63) v(gn63) v(on64) v(gp64) v(gn64)
.endc
.end
