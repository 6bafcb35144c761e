Abecurve PNP array block test

* core currents into each emitter, one unit's worth in every branch
Ie1 0 e1 dc 2u
Ie2 0 e2 dc 2u
Ie3 0 e3 dc 2u
Ie4 0 e4 dc 7u

* VT ln 8 at the run's temperature
Bvtln8 vtln8 0 v = 8.617333e-5*(temper + 273.15)*ln(8)

Xdut 0 e1 e2 e3 e4 bgr_pnp

.control
set num_threads=1
op
let dveb_mv = 1000*(v(e1) - v(e2))
let veb4_mv = 1000*v(e4)
let dveb_error_pct = 100*(v(e1) - v(e2))/v(vtln8) - 100
echo "dveb_mv = $&dveb_mv"
echo "veb4_mv = $&veb4_mv"
echo "dveb_error_pct = $&dveb_error_pct"
.endc
.end
