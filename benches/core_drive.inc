* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
cwvbn vbn 0 50f $ top-level wiring, estimated as in dac_top
cwvbc vbc 0 50f

* CORE
* The cal gates stay high, so every cell steers between outp and outn alone.
xcore vbn vbc gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35 gp36 gp37
+ gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47 gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56
+ gp57 gp58 gp59 gp60 gp61 gp62 gp63 gp64 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12
+ gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47 gn48 gn49 gn50
+ gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62 gn63 gn64 vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41
+ d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 d64 outp
+ outn cala calb vdda 0 array_core

* GATE RESISTORS
* The deck drives gpheld and gnheld (cells 0 to 31) and gpsrc and gnsrc (cells 32 to 64).
rgp0 gpheld gp0 1.6k
rgp1 gpheld gp1 1.6k
rgp2 gpheld gp2 1.6k
rgp3 gpheld gp3 1.6k
rgp4 gpheld gp4 1.6k
rgp5 gpheld gp5 1.6k
rgp6 gpheld gp6 1.6k
rgp7 gpheld gp7 1.6k
rgp8 gpheld gp8 1.6k
rgp9 gpheld gp9 1.6k
rgp10 gpheld gp10 1.6k
rgp11 gpheld gp11 1.6k
rgp12 gpheld gp12 1.6k
rgp13 gpheld gp13 1.6k
rgp14 gpheld gp14 1.6k
rgp15 gpheld gp15 1.6k
rgp16 gpheld gp16 1.6k
rgp17 gpheld gp17 1.6k
rgp18 gpheld gp18 1.6k
rgp19 gpheld gp19 1.6k
rgp20 gpheld gp20 1.6k
rgp21 gpheld gp21 1.6k
rgp22 gpheld gp22 1.6k
rgp23 gpheld gp23 1.6k
rgp24 gpheld gp24 1.6k
rgp25 gpheld gp25 1.6k
rgp26 gpheld gp26 1.6k
rgp27 gpheld gp27 1.6k
rgp28 gpheld gp28 1.6k
rgp29 gpheld gp29 1.6k
rgp30 gpheld gp30 1.6k
rgp31 gpheld gp31 1.6k
rgp32 gpsrc gp32 1.6k
rgp33 gpsrc gp33 1.6k
rgp34 gpsrc gp34 1.6k
rgp35 gpsrc gp35 1.6k
rgp36 gpsrc gp36 1.6k
rgp37 gpsrc gp37 1.6k
rgp38 gpsrc gp38 1.6k
rgp39 gpsrc gp39 1.6k
rgp40 gpsrc gp40 1.6k
rgp41 gpsrc gp41 1.6k
rgp42 gpsrc gp42 1.6k
rgp43 gpsrc gp43 1.6k
rgp44 gpsrc gp44 1.6k
rgp45 gpsrc gp45 1.6k
rgp46 gpsrc gp46 1.6k
rgp47 gpsrc gp47 1.6k
rgp48 gpsrc gp48 1.6k
rgp49 gpsrc gp49 1.6k
rgp50 gpsrc gp50 1.6k
rgp51 gpsrc gp51 1.6k
rgp52 gpsrc gp52 1.6k
rgp53 gpsrc gp53 1.6k
rgp54 gpsrc gp54 1.6k
rgp55 gpsrc gp55 1.6k
rgp56 gpsrc gp56 1.6k
rgp57 gpsrc gp57 1.6k
rgp58 gpsrc gp58 1.6k
rgp59 gpsrc gp59 1.6k
rgp60 gpsrc gp60 1.6k
rgp61 gpsrc gp61 1.6k
rgp62 gpsrc gp62 1.6k
rgp63 gpsrc gp63 1.6k
rgp64 gpsrc gp64 1.6k
rgn0 gnheld gn0 1.6k
rgn1 gnheld gn1 1.6k
rgn2 gnheld gn2 1.6k
rgn3 gnheld gn3 1.6k
rgn4 gnheld gn4 1.6k
rgn5 gnheld gn5 1.6k
rgn6 gnheld gn6 1.6k
rgn7 gnheld gn7 1.6k
rgn8 gnheld gn8 1.6k
rgn9 gnheld gn9 1.6k
rgn10 gnheld gn10 1.6k
rgn11 gnheld gn11 1.6k
rgn12 gnheld gn12 1.6k
rgn13 gnheld gn13 1.6k
rgn14 gnheld gn14 1.6k
rgn15 gnheld gn15 1.6k
rgn16 gnheld gn16 1.6k
rgn17 gnheld gn17 1.6k
rgn18 gnheld gn18 1.6k
rgn19 gnheld gn19 1.6k
rgn20 gnheld gn20 1.6k
rgn21 gnheld gn21 1.6k
rgn22 gnheld gn22 1.6k
rgn23 gnheld gn23 1.6k
rgn24 gnheld gn24 1.6k
rgn25 gnheld gn25 1.6k
rgn26 gnheld gn26 1.6k
rgn27 gnheld gn27 1.6k
rgn28 gnheld gn28 1.6k
rgn29 gnheld gn29 1.6k
rgn30 gnheld gn30 1.6k
rgn31 gnheld gn31 1.6k
rgn32 gnsrc gn32 1.6k
rgn33 gnsrc gn33 1.6k
rgn34 gnsrc gn34 1.6k
rgn35 gnsrc gn35 1.6k
rgn36 gnsrc gn36 1.6k
rgn37 gnsrc gn37 1.6k
rgn38 gnsrc gn38 1.6k
rgn39 gnsrc gn39 1.6k
rgn40 gnsrc gn40 1.6k
rgn41 gnsrc gn41 1.6k
rgn42 gnsrc gn42 1.6k
rgn43 gnsrc gn43 1.6k
rgn44 gnsrc gn44 1.6k
rgn45 gnsrc gn45 1.6k
rgn46 gnsrc gn46 1.6k
rgn47 gnsrc gn47 1.6k
rgn48 gnsrc gn48 1.6k
rgn49 gnsrc gn49 1.6k
rgn50 gnsrc gn50 1.6k
rgn51 gnsrc gn51 1.6k
rgn52 gnsrc gn52 1.6k
rgn53 gnsrc gn53 1.6k
rgn54 gnsrc gn54 1.6k
rgn55 gnsrc gn55 1.6k
rgn56 gnsrc gn56 1.6k
rgn57 gnsrc gn57 1.6k
rgn58 gnsrc gn58 1.6k
rgn59 gnsrc gn59 1.6k
rgn60 gnsrc gn60 1.6k
rgn61 gnsrc gn61 1.6k
rgn62 gnsrc gn62 1.6k
rgn63 gnsrc gn63 1.6k
rgn64 gnsrc gn64 1.6k
