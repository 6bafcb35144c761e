* Reference buffer
.subckt bgr_buf vdd vss pg pcas vref fb vrefb

* tail, W/L 0.875 of one long device against the core's series W/L 1 unit: 1.88 uA at tt,
* 27 C, and over 1 uA a side at 125 C, ss, 3.0 V, high R
XMT cs pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=17.5 l=20 ad=8.75 as=8.75 pd=36 ps=36

* input pair, well on cs, two 24/20 in series a side (960 um2) for the offset: at W/L 0.6
* gm/ID is near 7, which keeps gm1 low against the compensation, and the tail keeps 131 mV
* of saturation margin at ss, -40 C, 3.0 V
XMPAt sa1 vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49
XMPAb sa vref sa1 cs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49
XMPBt sb1 fb cs cs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49
XMPBb sb fb sb1 cs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49

* Cascodes with their gates on vss, in the pair's well: the body effect lifts their VSG, so
* sa and sb sit near 1.5 V and the pair's drains need no bias line.
XMCA d1 vss sa cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
XMCB n1 vss sb cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* first-stage mirror, self-cascoded: 40/20 at gm/ID near 14 under a 40/2 at ten times its
* W/L, which raises the output resistance on n1 by about 8 dB
XMNAt d1 d1 da vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
XMNAb da d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMNBt n1 d1 db vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
XMNBb db d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

* transconductor at the mirror's current density, 4/3 of its composite W/L for the
* string's 1.2 uA against 0.9 uA a side, so n1 balances at the voltage of d1; drawn at a
* quarter of the mirror's lengths so that its gate (0.2 pF) keeps the lead network's pole
* on n1 above 2 MHz
XMNTt pd n1 dt vss sky130_fd_pr__nfet_g5v0d10v5 w=13.3 l=0.5 ad=6.65 as=6.65 pd=27.6 ps=27.6
XMNTb dt n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.3 l=5 ad=6.65 as=6.65 pd=27.6 ps=27.6

* n1 clamp, off at balance where n1 sits at d1: while the pair is steered to one side it
* holds n1 within a threshold of d1, so MNT cannot drive the output hard when the tail
* wakes after vref (vrefb peaked at 1.114 of final at ff, 125 C, 1 us ramp without it)
XMCN n1 n1 d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* Lead network from n1 to vss, 190 kOhm in series with five 40/20 PMOS in accumulation
* (11 pF). Above its zero near 80 kHz n1 looks resistive, so the loop through the
* compensation capacitor and the loops taken together cross 0 dB with one integrator
* (vrefb) in the path and not two. A larger resistor moves the crossing of all loops at
* 2 pF towards the pole of the resistor with n1's own capacitance, and a larger capacitor
* holds more of n1's start-up swing, which vrefb then settles out slowly.
XRZa n1 rz1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZb rz1 rz2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZc rz2 rz3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZd rz3 rz4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZe rz4 rz5 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZf rz5 rz6 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZg rz6 rz7 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZh rz7 rz8 vss sky130_fd_pr__res_high_po_0p35 l=20
XRZi rz8 nz vss sky130_fd_pr__res_high_po_0p35 l=20
XMCZa vss nz vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCZb vss nz vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCZc vss nz vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCZd vss nz vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCZe vss nz vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

* output mirror 1:1, so MNT carries the string current and no more; 20/4 puts the pd pole
* near 10 MHz
XMPD pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
XMPO vrefb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* Compensation from vrefb into the mirror's diode side, seven 40/20 PMOS in accumulation
* (15 pF), which set the main loop's crossing near 30 kHz. The capacitor's current reaches
* n1 through the diode d1, whose pole with the 15 pF lies near 100 kHz, so n1 needs the
* lead network above.
XMCCa d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCb d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCc d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCd d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCe d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCf d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCg d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

* Internal load, four 40/20 PMOS in accumulation (8.7 pF), so that the loops taken
* together cross below 1 MHz with 2 pF on vrefb and 1 uA sourced.
XMCLa vss vrefb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCLb vss vrefb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCLc vss vrefb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCLd vss vrefb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

* estimated wire loads until the leaf is drawn
CWcs cs vss 20f
CWsa sa vss 20f
CWsb sb vss 20f
CWd1 d1 vss 20f
CWn1 n1 vss 20f
CWnz nz vss 20f
CWpd pd vss 20f
CWout vrefb vss 50f

.ends bgr_buf
