Abecurve start-up block test

.param ip=2.8u ic=1.3u

* Supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* Stand-in for the cascode line, the PMOS diode of the bias block on 0.6 IP
XMB4 pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
Ipcas pcas 0 dc 1.2u

* Stand-in for the PTAT mirror, a cascoded diode copy of the core branch on IP
XMP1 p1 pgs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP2 p2 pgs p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP3 pgs pcas p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
Ipg pgs 0 dc {ip}
Rpg pgs pg 1k

* Stand-in for the CTAT mirror on IC
XMC1 c1 pgcs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMC2 c2 pgcs c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMC3 pgcs pcas c2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101
Ipgc pgcs 0 dc {ic}
Rpgc pgcs pgc 1k

* Node a of the PTAT loop through a source resistance
Va as 0 dc 1.8
Ra as a 10k

Xdut vdd 0 pg pgc pcas a s bgr_startup

.control
set num_threads=1
op
let s_mv = 1000*v(s)
let sc_mv = 1000*v(xdut.sc)
let sgate_mv = max(s_mv, sc_mv)
let pg_v = v(pg)
let pgc_v = v(pgc)
echo "s_mv = $&s_mv"
echo "sc_mv = $&sc_mv"
echo "sgate_mv = $&sgate_mv"
echo "pg_v = $&pg_v"
echo "pgc_v = $&pgc_v"
.endc
.end
