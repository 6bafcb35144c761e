Abecurve buffer loop through the compensation capacitor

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

* magnitude pins at code 32 through their source resistance
Rmtrim5 supply mtrim5 1k
Rmtrim4 mtrim4 0 1k
Rmtrim3 mtrim3 0 1k
Rmtrim2 mtrim2 0 1k
Rmtrim1 mtrim1 0 1k
Rmtrim0 mtrim0 0 1k

* the product as in abecurve, with the compensation capacitors' vrefb terminal on its own port
Xstartup vdd 0 pg pgc pcas a pup bgr_startup
Xptat vdd 0 pg pcas iptat a a e1 r1t e3 bgr_ptat
Xbias vdd 0 pg pcas ncas bgr_bias
Xctat vdd 0 pgc pcas ir5 x d6 d6 g6 bgr_ctat
Xexp vdd 0 pg pcas x g8 g8 d10 bgr_exp
Xpnp 0 e1 e2 e3 e4 bgr_pnp
Xres 0 r1t e2 iptat x e4 g6 ir5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_res
Xvgs 0 d6 g6 d10 ir5 bgr_vgs
Xtrim vdd 0 pup trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref bgr_trim
Xbuf vdd 0 pg pcas vref fbin vrefb rcv vrefb bgr_buf_break
Xfb 0 vrefb mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 bgr_fb
Xmtrim vdd 0 pup mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 fb bgr_mtrim
Cload vref 0 5p
Cloadb vrefb 0 {cload}
Iload vrefb 0 dc {iload}

* The main loop is opened for AC at the buffer's fb: the inductor holds its DC point and
* the capacitor grounds it from a few microhertz up.
Lhold fb fbin 1G
Chold fbin 0 1

* Tian probe between vrefb and the compensation capacitors
Vdrive drv vrefb dc 0
Vprobe rcv drv dc 0 ac 1
Iprobe 0 drv dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(drv) v(rcv) i(vprobe)

* voltage injection, then current injection
op
ac dec 20 0.1 100Meg
wrdata stab_v.dat v(drv) v(rcv) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 100Meg
wrdata stab_i.dat v(drv) v(rcv) i(vprobe)
.endc
.end
