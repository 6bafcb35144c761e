Abecurve CTAT mirror block test

* Supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* Stand-in for the cascode line
Bpcas pcas1 0 v = max(v(vdd) - 1.6, 0)
Rpcas pcas1 pcas 1k

* Stand-ins for MN6 and R4, joined as at the top level
* R4 is one long res_high_po sized to the 316 kOhm of its 311 units at tt, whose contact ends the single device lacks.
XMN6 d6 g6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XR4 g6 0 0 sky130_fd_pr__res_high_po_1p41 l=1371

* Stand-in for R5, 222 units, sized the same way
XR5 ir5 0 0 sky130_fd_pr__res_high_po_1p41 l=979

* Node x held at its level
Vx x1 0 dc 0.75
Rx x1 ictat 10

Xdut vdd 0 pgc pcas ir5 ictat d6 d6 g6 bgr_ctat

* Start the loop away from its zero-current state
.nodeset v(pgc)={vdd - 1.4}

.control
set num_threads=1
op
let ictat_ua = 1e6*i(vx)
let vgs6_v = v(g6)
let d6_v = v(d6)
let pgc_drop_v = v(vdd) - v(pgc)
echo "ictat_ua = $&ictat_ua"
echo "vgs6_v = $&vgs6_v"
echo "d6_v = $&d6_v"
echo "pgc_drop_v = $&pgc_drop_v"
.endc
.end
