* Threshold and subthreshold NMOS array
.subckt bgr_vgs vss d6 g6 d10 ir5

* MN6, one 20/1 unit shared with MN10, in weak inversion at IC so that VGS6 sits below VTH
XMN6 d6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* MN10, twelve MN6 units, 0.24 V or more below VTH and 1.5 uA or more at 125 C
XMN10_1 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_2 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_3 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_4 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_5 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_6 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_7 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_8 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_9 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_10 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_11 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMN10_12 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
.ends bgr_vgs
