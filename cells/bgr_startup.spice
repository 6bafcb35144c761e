* Start-up
.subckt bgr_startup vdd vss pg pgc pcas a s

* reference, a PMOS diode over 30 res_high_po units, the most that keep it and each bleeder
* at 1 uA or more at 125 C (1.03 uA at ss, 3.0 V, high R); 1.0 uA at ss, -40 C, 3.0 V and
* 1.4 uA at ff, -40 C, 3.6 V, high R; it scales with R as IP does, unlike a bare long PMOS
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
XRR28 rr27 rr28 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR29 rr28 rr29 vss sky130_fd_pr__res_high_po_1p41 l=200
XRR30 rr29 vss vss sky130_fd_pr__res_high_po_1p41 l=200

* PTAT gate: one bleeder, four more while s is high, so the injectors hold on to
* five bleeders of pull-down but release keeps a margin of four against re-starting
XMBLp s r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XMHp1 hp r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
XMHp2 s sbp hp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMINPp sbp r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
XMINVp sbp s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* the gate is a diode, so the injectors taper as the sensed current grows
XMSDp s s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* gain 14.5 over the sense diode of 0.52 IP, so 7.5 IP pulls down against the bleeder;
* four bleeders at ff, -40 C, 3.6 V, high R leave the gate at 37 mV
XMPDp s dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=129 ps=129

* CTAT gate, the same as the PTAT gate
XMBLc sc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XMHc1 hc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33
XMHc2 sc sbc hc vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMINPc sbc r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
XMINVc sbc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMSDc sc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMPDc sc dc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=129 ps=129

* PTAT sense, half a copy of the core branch with its cascode, so it sees no
* current until pcas has come down and the core itself conducts; short, at half the
* mirror's W/L, to keep its gate area off pg; 1.17 uA at 125 C, high R, its weakest
XMSP1 sp1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=2.5 as=2.5 pd=11 ps=11
XMSP2 sp2 pg sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=2.5 as=2.5 pd=11 ps=11
XMSP3 dp pcas sp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
* sense diode at 4.4/4 for MPDp's gain of 14.5
XMDP dp dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.4 l=4 ad=2.2 as=2.2 pd=9.8 ps=9.8

* CTAT sense, 0.7 of IC with its cascode, short at 0.7 of the mirror's W/L; IC falls to
* 0.61 of typical at ff, 125 C, high R, where this copy keeps 1.10 uA
XMSC1 sc1 pgc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=6 ad=5.25 as=5.25 pd=22 ps=22
XMSC2 sc2 pgc sc1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=6 ad=5.25 as=5.25 pd=22 ps=22
* cascode at W/L 25 like the core's MC5 to MC8, which carry a whole IC, so MSC2 keeps at
* least the core pairs' headroom (one 50/4 unit on a full copy left MSC2 95 mV at fs, -40 C,
* 3.0 V); two units keep the row's height
XMSC3a dc pcas sc2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101
XMSC3b dc pcas sc2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=25 as=25 pd=101 ps=101
* sense diode at 6/4, so MPDc's gain of 10.7 gives the PTAT side's 7.5 IC of pull-down
XMDC dc dc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=3 as=3 pd=13 ps=13

* injectors at 1/6 of the gate diode, about half of IP into pg and pcas at ss, -40 C,
* so they cannot push any current past its final value
XMIP pg s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMIB pcas s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMIC pgc sc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* node-a injector at 3.2 times the pg injector, to charge the 29 pF on node a until
* MN3 takes over: ss, -40 C settles in 64 us after a 1 us ramp, and about four times
* lets Vref overshoot 7% at ff, -40 C
XMIQ q s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.664 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMQ q q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMIA a q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.8 l=4 ad=6.4 as=6.4 pd=26.6 ps=26.6

.ends bgr_startup
