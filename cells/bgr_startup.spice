* Start-up
.subckt bgr_startup vdd vss pg pgc pcas a

XMR r r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1 as=1 pd=5 ps=5
XRR1 r rr1 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR4 rr3 rr4 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR5 rr4 rr5 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR6 rr5 rr6 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR7 rr6 rr7 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR8 rr7 rr8 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR9 rr8 rr9 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR10 rr9 rr10 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR11 rr10 rr11 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR12 rr11 rr12 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR13 rr12 rr13 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR14 rr13 rr14 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR15 rr14 rr15 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR16 rr15 rr16 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR17 rr16 rr17 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR18 rr17 rr18 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR19 rr18 rr19 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR20 rr19 rr20 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR21 rr20 rr21 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR22 rr21 rr22 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR23 rr22 rr23 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR24 rr23 rr24 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR25 rr24 rr25 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR26 rr25 rr26 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR27 rr26 rr27 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR28 rr27 vss vss sky130_fd_pr__res_high_po_1p41 l=200
XMBLp s r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1 as=1 pd=5 ps=5
XMHp1 hp r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=1 as=1 pd=5 ps=5
XMHp2 s sbp hp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1 as=1 pd=5 ps=5
XMINPp sbp r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=8 ad=1 as=1 pd=5 ps=5
XMINVp sbp s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1 as=1 pd=5 ps=5
XMSDp s s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1 as=1 pd=5 ps=5
XMPDp s dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=1 as=1 pd=5 ps=5
XMBLc sc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1 as=1 pd=5 ps=5
XMHc1 hc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=1 as=1 pd=5 ps=5
XMHc2 sc sbc hc vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1 as=1 pd=5 ps=5
XMINPc sbc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=8 ad=1 as=1 pd=5 ps=5
XMINVc sbc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1 as=1 pd=5 ps=5
XMSDc sc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1 as=1 pd=5 ps=5
XMPDc sc dc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=1 as=1 pd=5 ps=5
XMSP1 sp1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMSP2 sp2 pg sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMSP3 dp pcas sp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMDP dp dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1 as=1 pd=5 ps=5
XMSC1 sc1 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMSC2 sc2 pgc sc1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 ad=25 as=25 pd=101 ps=101
XMSC3 dc pcas sc2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101
XMDC dc dc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=1 as=1 pd=5 ps=5
XMIP pg s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=1 as=1 pd=5 ps=5
XMIC pgc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIB pcas s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=1 as=1 pd=5 ps=5
XMIQ q s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=1 as=1 pd=5 ps=5
XMQ q q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1 as=1 pd=5 ps=5
XMIA a q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMCX vdd z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
XMZ z z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMZA a z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
Cws s vss 10f
Cwsc sc vss 10f
.ends bgr_startup
