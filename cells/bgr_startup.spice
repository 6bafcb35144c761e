* Start-up
.subckt bgr_startup vdd vss pg pgc pcas a s

* reference, a PMOS diode over 28 res_high_po units, 1.1 uA at ss, -40 C, 3.0 V and 1.5 uA
* at ff, -40 C, 3.6 V, high R; it scales with R as IP does, unlike a bare long PMOS
XMR r r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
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

* PTAT gate: one bleeder, four more while s is high, so the injectors hold on to
* five bleeders of pull-down but release keeps a margin of four against re-starting
XMBLp s r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XMHp1 hp r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
XMHp2 s sbp hp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMINPp sbp r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
XMINVp sbp s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* the gate is a diode, so the injectors taper as the sensed current grows
XMSDp s s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* gain 8 over the sense diode: 4.5 bleeders at ff, -40 C, 3.6 V, high R
XMPDp s dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=129 ps=129

* CTAT gate, the same as the PTAT gate
XMBLc sc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XMHc1 hc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
XMHc2 sc sbc hc vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMINPc sbc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
XMINVc sbc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMSDc sc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMPDc sc dc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=129 ps=129

* PTAT sense, a full copy of the core branch with its cascode, so it sees no
* current until pcas has come down and the core itself conducts; short, at the
* mirror's W/L, to keep its gate area off pg
XMSP1 sp1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=5 as=5 pd=11 ps=11
XMSP2 sp2 pg sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=5 as=5 pd=11 ps=11
XMSP3 dp pcas sp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMDP dp dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* CTAT sense, a full copy of IC with its cascode, short at the mirror's W/L
XMSC1 sc1 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=7.5 as=7.5 pd=31 ps=31
XMSC2 sc2 pgc sc1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=7.5 as=7.5 pd=31 ps=31
* cascode at W/L 25 like the core's MC5 to MC8, so MSC2 keeps the core pairs' headroom
* (one 50/4 unit left MSC2 95 mV at fs, -40 C, 3.0 V); two units keep the row's height
XMSC3a dc pcas sc2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101
XMSC3b dc pcas sc2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101
XMDC dc dc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* injectors at 1/6 of the gate diode, 0.7 uA into pg and pcas at ss, -40 C, about
* half of IP, so they cannot push any current past its final value
XMIP pg s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMIB pcas s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMIC pgc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* node-a injector at three times the pg injector, to charge the 29 pF on node a until
* MN3 takes over: ss, -40 C settles in 62 us after a 1 us ramp, and four times lets
* Vref overshoot 7% at ff, -40 C
XMIQ q s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMQ q q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMIA a q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=6 as=6 pd=25 ps=25

.ends bgr_startup
