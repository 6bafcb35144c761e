Abecurve resistor array block test
.control
set num_threads=1
.endc

* Array with every tap brought out
Xdut vss r1t e2 iptat x e4 g6 ir5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_res
Vss vss 0 dc 0

* Returns of R1 and of the output string through one ohm
Re2 e2 0 1
Re4 e4 0 1

* Equal test currents, near the operating currents
Ir1 0 r1t dc 1u
Itap8 0 tap8 dc 1u
Ig6 0 g6 dc 1u
Iir5 0 ir5 dc 1u

.control
op
let r1 = (v(r1t) - v(e2)) / 1u
let r3k = (v(tap8) - v(e4)) / 1u
let r4 = v(g6) / 1u
let r5 = v(ir5) / 1u
let beta = r5 / r4
let gain8 = r3k / r1
print r1 r3k r4 r5
print beta gain8
.endc

.end
