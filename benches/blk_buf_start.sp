Abecurve buffer power-up on the reference

.param ramp=1u cload=50p iload=0

* supply ramp and tied trim pins through their source resistance
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdd 10
Vtrim3 drive3 0 pwl(0 0 {ramp} {vdd})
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

* buffer and the stand-in for bgr_fb and bgr_mtrim, as in blk_buf
Xbuf vdd 0 pg pcas vref fb vrefb bgr_buf
Rupper vrefb tap 214.03k
Rlower tap 0 1035.97k
Rswitch tap fb 300k
Cswitch fb 0 0.1p
Cvrefb vrefb 0 {cload}
Iload vrefb 0 dc {iload}

.control
set num_threads=1
save v(vref) v(vrefb) v(supply)

* run long past the ramp so the final value is settled
tran 0.1u 500u 0 0.2u
let final = v(vrefb)[length(v(vrefb)) - 1]
let vref_final = v(vref)[length(v(vref)) - 1]

* find when the supply reaches 3.0 V and the last time vrefb or vref is outside 1%
meas tran supply_up when v(supply)=3.0 rise=1
let outside = abs(v(vrefb)/final - 1) gt 0.01
let last_out = vecmax(outside*time)
let vref_outside = abs(v(vref)/vref_final - 1) gt 0.01
let vref_last_out = vecmax(vref_outside*time)
let settle_us = 1e6*(last_out - supply_up)
let vref_settle_us = 1e6*(vref_last_out - supply_up)
let peak = vecmax(v(vrefb))/final
let final_v = final
meas tran tail_max max v(vrefb) from=400u to=500u
meas tran tail_min min v(vrefb) from=400u to=500u
let ripple_mv = 1000*(tail_max - tail_min)
echo "ripple_mv = $&ripple_mv"
echo "vrefb_final_v = $&final_v"
echo "startup_us = $&settle_us"
echo "vref_startup_us = $&vref_settle_us"
echo "startup_peak = $&peak"
.endc
.end
