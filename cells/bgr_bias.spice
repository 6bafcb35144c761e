* Cascode bias lines
.subckt bgr_bias vdd vss pg pcas ncas

* 0.6 IP copy from the core mirror into the NMOS line
XMB1t b1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49
XMB1b ncas pg b1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49

* NMOS diode, long so its VGS sits well above VTH
XMB2 ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9

* NMOS sink of 0.6 IP for the PMOS line
XMB3 pcas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9

* PMOS diode at W/L 0.125, so pcas leaves at least 0.14 V of margin on every mirror pair
* at ss, -40 C, 3.0 V and 0.2 V on every cascode at ff, 125 C, 3.6 V
XMB4 pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6

.ends bgr_bias
