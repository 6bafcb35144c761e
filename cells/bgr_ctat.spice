* Threshold current generator
.subckt bgr_ctat vdd vss pgc pcas ir5 ictat d6 d6g g6

* MN5 follower, wide for a low VGS5 so that d6 stays near 2.1 V at ss, -40 C, 3.0 V
* (its gate is a port of its own, d6g, so a testbench can break the loop there)
XMN5 pgc d6g g6 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* diode side, k = 1.25 pair, so IC runs at the current density of the PTAT mirror and shares its pcas
* Each 50-wide mirror device is two 25-wide halves and each 100-wide cascode four 25-wide
* units, as they are drawn interleaved.
* Cascodes are 100/4 in all. The L = 2 bin of the ss PMOS model adds about 5% of impact-ionisation current at 2 V, and the width keeps each pair 0.1 V clear of triode at -40 C.
XMP5ta p5 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP5tb p5 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP5ba p5c pgc p5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP5bb p5c pgc p5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMC5a pgc pcas p5c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC5b pgc pcas p5c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC5c pgc pcas p5c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC5d pgc pcas p5c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51

* MN6 feed, left without a cascode because d6 reaches 2.1 V at ss, -40 C, 3.0 V
XMP6ta p6 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP6tb p6 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP6ba d6 pgc p6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP6bb d6 pgc p6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51

* R5 feed, M2 = 1
XMP7ta p7 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP7tb p7 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP7ba p7c pgc p7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP7bb p7c pgc p7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMC7a ir5 pcas p7c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC7b ir5 pcas p7c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC7c ir5 pcas p7c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC7d ir5 pcas p7c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51

* string feed, M3 = 1
XMP8ta p8 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP8tb p8 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP8ba p8c pgc p8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMP8bb p8c pgc p8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=12.5 as=12.5 pd=51 ps=51
XMC8a ictat pcas p8c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC8b ictat pcas p8c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC8c ictat pcas p8c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51
XMC8d ictat pcas p8c vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=12.5 as=12.5 pd=51 ps=51

* MCC6, 400 um2 of gate on d6, the dominant pole, for 85 degrees at both temperature ends
XMCC6 vss d6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41

.ends bgr_ctat
