* PTAT core
.subckt bgr_ptat vdd vss pg pcas iptat a ag e1 r1t e3

* common-gate pair, four 14/14 units each (W/L 4, 784 um2), to be drawn common-centroid:
* at 0.5 uA a unit the L = 8 and 20 um tables give gm/ID near 0.8 of the weak-inversion
* peak; a wider or larger pair loads ng and costs PTAT phase margin
XMN2a ng ng r1t vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
XMN2b ng ng r1t vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
XMN2c ng ng r1t vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
XMN2d ng ng r1t vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
XMN1a a ng e1 vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
XMN1b a ng e1 vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
XMN1c a ng e1 vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
XMN1d a ng e1 vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29

* level shift onto Q3 at the density of Q1 and MN1, so MN1 sees the VDS of MN2
* (its gate is a port of its own, ag, so a testbench can break the loop there)
XMN3a pg ag e3 vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=20 ad=30 as=30 pd=121 ps=121
XMN3b pg ag e3 vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=20 ad=30 as=30 pd=121 ps=121

* core mirror, series pairs at W/L 1 for gm/ID near 6 and 1600 um2 each
XMP1t p1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP1b p1c pg p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP2t p2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP2b p2c pg p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP3t p3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP3b p3c pg p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
* MP4 gives M1 = 2
XMP4t p4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=40 as=40 pd=161 ps=161
XMP4b p4c pg p4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=40 as=40 pd=161 ps=161

* low-voltage cascodes, W/L 10 for a small VDSAT; L = 4 because the ss model gives an
* L = 2 device several percent of impact-ionisation current at 1.5 to 2 V
XMC1 a pcas p1c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMC2 ng pcas p2c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMC3 pg pcas p3c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMC4 iptat pcas p4c vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=40 as=40 pd=161 ps=161

* Miller split from a to pg, eight 30 x 30 um MIM units (14.6 pF at 2 fF/um2) placed over
* the core; fewer units leave the ng pole too close to crossover, and more slow start-up.
* The metal3 bottom plate (c1) goes on pg, the lower-impedance node, to keep its parasitic
* off node a.
XCM1 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM2 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM3 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM4 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM5 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM6 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM7 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM8 a pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads; pg carries the MIM bottom plate, about 7200 um2 of metal3 at 15 aF/um2
Cwa a vss 20f
Cwpg pg vss 160f
Cwng ng vss 20f
.ends bgr_ptat
