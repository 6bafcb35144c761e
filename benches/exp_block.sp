Abecurve exponential current generator block test

* Supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* Stand-in for the core mirror gate, a k = 1 series pair as a diode on IP
XMPGt pg1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMPGb pg pg pg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
Ipg pg 0 dc 2u

* Stand-in for the cascode line, the PMOS diode of the bias block on 0.6 IP
XMB4 pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
Ipcas pcas 0 dc 1.2u

* Stand-in for MN10, a kit NMOS mirror sinking IE at its 27 C level
XMR g10 g10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
Iref vdd g10 dc 0.5u
XMN10 d10s g10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
Vie d10 d10s dc 0

* Node x of the output string through a source resistance
Vx xs 0 dc 0.75
Rx xs iexp 1k

* loop pair joined as at the top level
Xdut vdd 0 pg pcas iexp g8 g8 d10 bgr_exp

.control
set num_threads=1
op
let ie_ua = 1e6*i(vie)
let iexp_ua = 1e6*i(vx)
let ie_copy = iexp_ua/ie_ua
let d10_v = v(d10)
let g8_v = v(g8)
echo "ie_ua = $&ie_ua"
echo "iexp_ua = $&iexp_ua"
echo "ie_copy = $&ie_copy"
echo "d10_v = $&d10_v"
echo "g8_v = $&g8_v"
.endc
.end
