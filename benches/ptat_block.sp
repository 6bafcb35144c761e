Abecurve PTAT core block test

* Supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* Stand-ins for Q1, the eight Q2 units and Q3, as in the PNP array
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Stand-in for R1, 27 kit units in series, with a 0 V sense of its current
Vr1 r1t r1_0 dc 0
XR1_1 r1_0 r1_1 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_2 r1_1 r1_2 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_3 r1_2 r1_3 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_4 r1_3 r1_4 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_5 r1_4 r1_5 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_6 r1_5 r1_6 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_7 r1_6 r1_7 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_8 r1_7 r1_8 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_9 r1_8 r1_9 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_10 r1_9 r1_10 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_11 r1_10 r1_11 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_12 r1_11 r1_12 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_13 r1_12 r1_13 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_14 r1_13 r1_14 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_15 r1_14 r1_15 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_16 r1_15 r1_16 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_17 r1_16 r1_17 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_18 r1_17 r1_18 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_19 r1_18 r1_19 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_20 r1_19 r1_20 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_21 r1_20 r1_21 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_22 r1_21 r1_22 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_23 r1_22 r1_23 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_24 r1_23 r1_24 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_25 r1_24 r1_25 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_26 r1_25 r1_26 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XR1_27 r1_26 e2 0 sky130_fd_pr__res_high_po_1p41 l=3.2

* Stand-in for the cascode line, the PMOS diode of the bias block on 0.6 IP
XMB4 pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
Ipcas pcas 0 dc 1.2u

* Node x of the output string through a source resistance
Vx xs 0 dc 0.75
Rx xs iptat 1k

* loop pair joined as at the top level; the start-up block is left out, so the
* operating point is seeded on the running state
Xdut vdd 0 pg pcas iptat a a e1 r1t e3 bgr_ptat
.nodeset v(pg)={vdd-1.45} v(a)=1.8 v(e1)=0.78 v(e2)=0.74 v(e3)=0.78 v(r1t)=0.78

.control
set num_threads=1
op
let ip_ua = 1e6*i(vx)
let ir1_ua = 1e6*i(vr1)
let ip_ratio = ip_ua/(2*ir1_ua)
let dveb_mv = 1000*(v(e1) - v(e2))
let pg_v = v(pg)
let a_v = v(a)
echo "ip_ua = $&ip_ua"
echo "ir1_ua = $&ir1_ua"
echo "ip_ratio = $&ip_ratio"
echo "dveb_mv = $&dveb_mv"
echo "pg_v = $&pg_v"
echo "a_v = $&a_v"
.endc
.end
