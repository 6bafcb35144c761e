Abecurve PTAT loop gain

* supply and trim pins through their source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Vtrim3 drive3 0 dc {vdd}
Rtrim3 drive3 trim3 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k

* the reference as in abecurve, with the PTAT loop broken between node a and the gate of MN3
Xstartup vdd 0 pg pgc pcas drv pup bgr_startup
Xptat vdd 0 pg pcas iptat drv rcv e1 r1t e3 bgr_ptat
Xbias vdd 0 pg pcas ncas bgr_bias
Xctat vdd 0 pgc pcas ir5 x d6 d6 g6 bgr_ctat
Xexp vdd 0 pg pcas x g8 g8 d10 bgr_exp
Xpnp 0 e1 e2 e3 e4 bgr_pnp
Xres 0 r1t e2 iptat x e4 g6 ir5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_res
Xvgs 0 d6 g6 d10 ir5 bgr_vgs
Xtrim vdd 0 pup trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref bgr_trim
Cload vref 0 5p

* Tian probe, with no DC across it so the closed loop keeps its operating point
Vprobe rcv drv dc 0 ac 1
Iprobe 0 drv dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(drv) v(rcv) i(vprobe)

* voltage injection, then current injection
op
ac dec 20 10 100Meg
wrdata stab_v.dat v(drv) v(rcv) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100Meg
wrdata stab_i.dat v(drv) v(rcv) i(vprobe)
.endc
.end
