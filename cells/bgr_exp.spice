* Exponential current generator
.subckt bgr_exp vdd vss pg pcas iexp g8 g8g d10

* drain sense feed, 0.6 IP from the core mirror gate, its cascode at L = 2 because it sees only 0.5 V
XMP9t p9 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49
XMP9b p9c pg p9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20 ad=12 as=12 pd=49 ps=49
XMC9 g8 pcas p9c vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13

* MN9 at W/L 2, low enough in VGS to keep MC9 saturated at fs and 125 C, and its gm sets the unity gain
XMN9 g8 d10 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

* MN8 passes IE, wide for a low VGS8 under the headroom of MC9
* (its gate is a port of its own, g8g, so a testbench can break the loop there)
XMN8 pe g8g d10 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* IE mirror, k = 1 pairs of 1600 um2 each, so IE at 125 C runs at the density of the PTAT mirror
* The cascodes are 40/4 because the L = 2 bin of the ss PMOS model adds a 5% impact-ionisation current at 2 V across them.
* Each cascode is two 20/4 halves in parallel, so MC10 and MC12 can be drawn common-centroid.
XMP10t p10 pe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP10b p10c pe p10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMC10a pe pcas p10c vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
XMC10b pe pcas p10c vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
XMP12t p12 pe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMP12b p12c pe p12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMC12a iexp pcas p12c vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
XMC12b iexp pcas p12c vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* MCC8, 800 um2 of gate on g8, the dominant pole, for 60 degrees at -40 C where gm8 falls with IE
XMCC8 vss g8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81

.ends bgr_exp
