* PTAT core
.subckt bgr_ptat vdd vss pg pcas iptat a ag e1 r1t e3

* common-gate pair in weak inversion, 400 um2 each; a larger pair slows node ng,
* which then needs a larger Miller capacitor and slows start-up
XMN2a ng ng r1t vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XMN2b ng ng r1t vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XMN1a a ng e1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XMN1b a ng e1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21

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

* Miller split from a to pg, about 10 pF, so the loop crosses over near 100 kHz
* well below the pole of pg; PMOS gate capacitors in anti-parallel hold their sum
* whichever of a and pg is higher
XCCa1 a pg a a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XCCp1 pg a pg pg sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XCCa2 a pg a a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XCCp2 pg a pg pg sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XCCa3 a pg a a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XCCp3 pg a pg pg sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XCCa4 a pg a a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XCCp4 pg a pg pg sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

* wire loads
Cwa a vss 20f
Cwpg pg vss 50f
Cwng ng vss 20f
.ends bgr_ptat
