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

* level shift onto Q3 (its gate is a port of its own, ag, so a testbench can break the loop
* there). Its match only moves node a and MN1's VDS, so it is small: at W/L 1 a unit its
* gate-drain overlap and drain junction, which tie pg to node a and to ground at 100 kHz,
* are an eighth of those of the former 60/20 units, and its lower gm (20 uS a unit at
* 1.5 uA, ss, -40 C) lifts the PTAT phase margin; node a sits 40 mV higher and MC1 keeps
* 0.46 V source to drain at ss, 3.0 V, -40 C
XMN3a pg ag e3 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17
XMN3b pg ag e3 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17

* core mirror, series pairs at W/L 1 for gm/ID near 6 and 1600 um2 each
XMP1t p1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP1b p1c pg p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP2t p2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP2b p2c pg p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
* MP3 at W/L 4 carries 2 IP, so the pg diode's gm puts its pole well above crossover;
* short, since its match only moves node a and its gate area loads pg
XMP3t p3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=10 as=10 pd=21 ps=21
XMP3b p3c pg p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=10 as=10 pd=21 ps=21
* MP4 gives M1 = 2, drawn as two mirror units either side of MP2
XMP4ta p4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP4tb p4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP4ba p4c pg p4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP4bb p4c pg p4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

* low-voltage cascodes, W/L 10 for a small VDSAT; L = 4 because the ss model gives an
* L = 2 device several percent of impact-ionisation current at 1.5 to 2 V
XMC1 a pcas p1c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMC2 ng pcas p2c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMC3 pg pcas p3c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMC4a iptat pcas p4c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMC4b iptat pcas p4c vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81

* dominant pole on node a, sixteen 30 x 30 um MIM units to vss (29 pF at 2 fF/um2) over
* the core: a capacitor to ground leaves MN3 a current source at frequency, so pg follows
* vdd, where a Miller capacitor from a to pg made MN3 a diode and tied pg to ground.
* With MN3 at 8/8 the sixteen units leave 63.7 deg at ff, -40 C (extracted). The kit's
* metal4-metal5 MIM leaves metal3 free under it for a sheet on vdd over the mirror, so the
* mirror gates couple to the supply and not to ground; its metal4 bottom plate (c1) goes
* on vss.
XCA1 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA2 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA3 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA4 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA5 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA6 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA7 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA8 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA9 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA10 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA11 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA12 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA13 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA14 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA15 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCA16 a vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
.ends bgr_ptat
