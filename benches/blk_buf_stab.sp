Abecurve buffer loop gain on the reference

.param cload=50p iload=0 rswitch=300k

* supply and trim pins through their source resistance, at code 8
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

* the reference as in abecurve
Xstartup vdd 0 pg pgc pcas a pup bgr_startup
Xptat vdd 0 pg pcas iptat a a e1 r1t e3 bgr_ptat
Xbias vdd 0 pg pcas ncas bgr_bias
Xctat vdd 0 pgc pcas ir5 x d6 d6 g6 bgr_ctat
Xexp vdd 0 pg pcas x g8 g8 d10 bgr_exp
Xpnp 0 e1 e2 e3 e4 bgr_pnp
Xres 0 r1t e2 iptat x e4 g6 ir5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_res
Xvgs 0 d6 g6 d10 ir5 bgr_vgs
Xtrim vdd 0 pup trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref bgr_trim
Cload vref 0 5p

* buffer with its loop broken between the stand-in's fb and the buffer's fb pin
Xbuf vdd 0 pg pcas vref rcv vrefb bgr_buf

* Stand-in for bgr_fb and bgr_mtrim: 1.25 MOhm with G = 1.2066 (code 32), then the tap
* and switch resistance and the switch tree's capacitance on fb
Rupper vrefb tap 214.03k
Rlower tap 0 1035.97k
Rswitch tap drv {rswitch}
Cswitch drv 0 0.1p

* load on vrefb
Cvrefb vrefb 0 {cload}
Iload vrefb 0 dc {iload}

* Tian probe, with no DC across it so the closed loop keeps its operating point
Vprobe rcv drv dc 0 ac 1
Iprobe 0 drv dc 0 ac 0

* Start the operating point near the closed loop's own, because gmin and source stepping
* fail at ss, -40 C with 1 uA sourced.
.nodeset v(vrefb)=1.5 v(drv)=1.24 v(rcv)=1.24

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(drv) v(rcv) i(vprobe) v(vrefb)

* The default transient fallback of 10 us leaves the reference short of its start-up when
* gmin and source stepping fail (ss, -40 C, 1 uA sourced), so the fallback runs 400 us.
optran 1 1 1 100n 400u 0

* inject a voltage, then a current
op
let vrefb_v = v(vrefb)
echo "vrefb_v = $&vrefb_v"
ac dec 20 1 100Meg
wrdata stab_v.dat v(drv) v(rcv) i(vprobe)

* read the DC loop gain from the voltage run, where the gate at rcv draws no current
let loop_ratio = v(drv)/v(rcv)
let loop_gain_db = db(loop_ratio[0])
echo "loop_gain_db = $&loop_gain_db"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100Meg
wrdata stab_i.dat v(drv) v(rcv) i(vprobe)
.endc
.end
