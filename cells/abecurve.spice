* Abecurve bandgap reference with buffered output
.subckt abecurve vdd vss vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5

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

* buffered output, its feedback string and the magnitude selector
Xbuf vdd vss pg pcas vref fb vrefb bgr_buf
Xfb vss vrefb mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 bgr_fb
Xmtrim vdd vss pup mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 fb bgr_mtrim
.ends abecurve
