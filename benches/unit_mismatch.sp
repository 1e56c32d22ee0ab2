unit cell mismatch, current spread of the source array at its operating point
* An operating point is enough because nothing here latches.

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
vdda vdda 0 {vdd}
iref vdda iref 31.25u
rref vdda iref 10meg

* ARRAY
* Every switch is off, so each drain carries its own cell alone.
xcore vbn vbc vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36
+ d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60
+ d61 d62 d63 d64 vdda vdda vdda vdda vdda 0 array_core
cwvbn vbn 0 0.2p $ top-level wiring, estimated
cwvbc vbc 0 0.2p

* DRAINS
* One source holds every drain at the level the switches leave it at, and a zero-volt
* source on each drain reads its current.
vdrain drain 0 1.6
vd0 drain d0 0
vd1 drain d1 0
vd2 drain d2 0
vd3 drain d3 0
vd4 drain d4 0
vd5 drain d5 0
vd6 drain d6 0
vd7 drain d7 0
vd8 drain d8 0
vd9 drain d9 0
vd10 drain d10 0
vd11 drain d11 0
vd12 drain d12 0
vd13 drain d13 0
vd14 drain d14 0
vd15 drain d15 0
vd16 drain d16 0
vd17 drain d17 0
vd18 drain d18 0
vd19 drain d19 0
vd20 drain d20 0
vd21 drain d21 0
vd22 drain d22 0
vd23 drain d23 0
vd24 drain d24 0
vd25 drain d25 0
vd26 drain d26 0
vd27 drain d27 0
vd28 drain d28 0
vd29 drain d29 0
vd30 drain d30 0
vd31 drain d31 0
vd32 drain d32 0
vd33 drain d33 0
vd34 drain d34 0
vd35 drain d35 0
vd36 drain d36 0
vd37 drain d37 0
vd38 drain d38 0
vd39 drain d39 0
vd40 drain d40 0
vd41 drain d41 0
vd42 drain d42 0
vd43 drain d43 0
vd44 drain d44 0
vd45 drain d45 0
vd46 drain d46 0
vd47 drain d47 0
vd48 drain d48 0
vd49 drain d49 0
vd50 drain d50 0
vd51 drain d51 0
vd52 drain d52 0
vd53 drain d53 0
vd54 drain d54 0
vd55 drain d55 0
vd56 drain d56 0
vd57 drain d57 0
vd58 drain d58 0
vd59 drain d59 0
vd60 drain d60 0
vd61 drain d61 0
vd62 drain d62 0
vd63 drain d63 0
vd64 drain d64 0

* MISMATCH FLAG
vmm mm_switch 0 {MC_MM_SWITCH} $ the kit's mismatch switch, 1 in sampled runs

.control
set numdgt=12
op

* CELL CURRENTS
print v(mm_switch) > unit_cells.txt
let k = 0
while k < 65
  print i(vd$&k) >> unit_cells.txt
  let k = k + 1
end
.endc
.end
