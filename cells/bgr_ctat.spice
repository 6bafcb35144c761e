* Threshold current generator
.subckt bgr_ctat vdd vss pgc pcas ir5 ictat d6 d6g g6

* MN5 follower, wide for a low VGS5 so that d6 stays near 2.1 V at ss, -40 C, 3.0 V
* (its gate is a port of its own, d6g, so a testbench can break the loop there)
XMN5 pgc d6g g6 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* diode side, k = 1.25 pair, so IC runs at the current density of the PTAT mirror and shares its pcas
* Cascodes are 100/4. The L = 2 bin of the ss PMOS model adds about 5% of impact-ionisation current at 2 V, and the width keeps each pair 0.1 V clear of triode at -40 C.
XMP5t p5 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMP5b p5c pgc p5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMC5 pgc pcas p5c vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=50 as=50 pd=201 ps=201

* MN6 feed, left without a cascode because d6 reaches 2.1 V at ss, -40 C, 3.0 V
XMP6t p6 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMP6b d6 pgc p6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101

* R5 feed, M2 = 1
XMP7t p7 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMP7b p7c pgc p7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMC7 ir5 pcas p7c vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=50 as=50 pd=201 ps=201

* string feed, M3 = 1
XMP8t p8 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMP8b p8c pgc p8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMC8 ictat pcas p8c vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=50 as=50 pd=201 ps=201

* MCC6, 400 um2 of gate on d6, the dominant pole, for 85 degrees at both temperature ends
XMCC6 vss d6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41

.ends bgr_ctat
