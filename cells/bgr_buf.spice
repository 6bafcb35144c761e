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

* transconductor, the mirror's composite at 4/3 the width for the string's 1.2 uA against
* 0.9 uA a side, so n1 balances at the voltage of d1
XMNTt pd n1 dt vss sky130_fd_pr__nfet_g5v0d10v5 w=53 l=2 ad=26.5 as=26.5 pd=108 ps=108
XMNTb dt n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=53 l=20 ad=26.5 as=26.5 pd=108 ps=108

* n1 clamp, off at balance where n1 sits at d1: while the pair is steered to one side it
* holds n1 within a threshold of d1, so MNT cannot drive the output hard when the tail
* wakes after vref (vrefb peaked at 1.114 of final at ff, 125 C, 1 us ramp without it)
XMCN n1 n1 d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* n1 to vss, a 40/15 PMOS in accumulation (1.7 pF): it slows the local loop through the
* compensation capacitor (vrefb, d1, mirror, n1, MNT, MPD, MPO), which rang at 125 mV with
* 2 pF on vrefb and 1 uA sourced at ss, -40 C with the whole string and selector; 40/10 left
* it ringing 1.4 mV 250 us after power-up, and 40/20 took the main loop to 49 degrees
XMCN1 vss n1 vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 ad=20 as=20 pd=81 ps=81

* output mirror 1:1, so MNT carries the string current and no more; 20/4 puts the pd pole
* near 10 MHz
XMPD pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
XMPO vrefb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* Compensation from vrefb into the mirror's diode side, seven 40/20 PMOS in accumulation
* (15 pF). Fewer units let the loop through the capacitor ring near 100 kHz with 50 pF on
* vrefb at 125 C.
XMCCa d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCb d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCc d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCd d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCe d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCf d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMCCg d1 vrefb d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

* Internal load, four 40/20 PMOS in accumulation (8.7 pF). With 2 pF on vrefb alone the
* loop through the compensation capacitor oscillates near 360 kHz at ss, -40 C with 1 uA
* sourced.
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
CWpd pd vss 20f
CWout vrefb vss 50f

.ends bgr_buf
