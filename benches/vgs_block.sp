Abecurve threshold and subthreshold NMOS block test

* MN6 as a diode at the threshold current
Ic 0 d6 dc 2.5u
Rdiode d6 g6 1

* MN10 gated at beta times VGS6, drain held at its loop level
Egate ir5 0 g6 0 0.7138
Vd10 d10 0 dc 1.0

Xdut 0 d6 g6 d10 ir5 bgr_vgs

.control
set num_threads=1
op
let vgs6_v = v(g6)
let ie_ua = -1e6*i(vd10)
echo "vgs6_v = $&vgs6_v"
echo "ie_ua = $&ie_ua"
.endc
.end
