Abecurve cascode bias block test

* Supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* Stand-in for the PTAT mirror gate, a k = 1 pair on the PTAT current
XMPGt pg1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMPGb pg pg pg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
Bsink pg 0 i = 2u*(temper + 273.15)/300.15

Xdut vdd 0 pg pcas ncas bgr_bias

.control
set num_threads=1
op
let pcas_v = v(pcas)
let ncas_v = v(ncas)
let pcas_drop_v = v(vdd) - v(pcas)
let pg_drop_v = v(vdd) - v(pg)
let pcas_headroom_v = v(pg) - v(pcas)
echo "pcas_v = $&pcas_v"
echo "ncas_v = $&ncas_v"
echo "pcas_drop_v = $&pcas_drop_v"
echo "pg_drop_v = $&pg_drop_v"
echo "pcas_headroom_v = $&pcas_headroom_v"
.endc
.end
