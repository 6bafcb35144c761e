* Abecurve reference as drawn, the nine leaves without the buffered output
.subckt bgr_ref vdd vss vref trim0 trim1 trim2 trim3

* loops and their start-up
Xstartup vdd vss pg pgc pcas a pup bgr_startup
Xptat vdd vss pg pcas iptat a a e1 r1t e3 bgr_ptat
Xbias vdd vss pg pcas ncas bgr_bias

* CTAT and exponential currents join the string at x
Xctat vdd vss pgc pcas ir5 x d6 d6 g6 bgr_ctat
Xexp vdd vss pg pcas x g8 g8 d10 bgr_exp

* matched arrays: PNPs, resistors, threshold and subthreshold NMOS
Xpnp vss e1 e2 e3 e4 bgr_pnp
Xres vss r1t e2 iptat x e4 g6 ir5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_res
Xvgs vss d6 g6 d10 ir5 bgr_vgs

* trim selector
Xtrim vdd vss pup trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref bgr_trim
.ends bgr_ref
