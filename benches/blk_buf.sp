Abecurve buffer on the reference, operating point, load step and supply gain

.param cload=50p iload=0

* supply and trim pins through their source resistance, at code 8
Vsupply supply 0 dc {vdd} ac 1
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

* buffer, its supply current read through Vbuffer
Vbuffer vdd vddbuf dc 0
Xbuf vddbuf 0 pg pcas vref fb vrefb bgr_buf

* Stand-in for bgr_fb and bgr_mtrim: 1.25 MOhm with G = 1.2066 (code 32), then the tap
* and switch resistance and the switch tree's capacitance on fb
Rupper vrefb tap 214.03k
Rlower tap stringfoot 1035.97k
Vstring stringfoot 0 dc 0
Rswitch tap fb 300k
Cswitch fb 0 0.1p

* load on vrefb, the step source sourcing from it
Cvrefb vrefb 0 {cload}
Iload vrefb 0 dc {iload}

.control
set num_threads=1
option reltol=1e-6 vntol=1e-10

* read the operating point
op
let gain = 1.2066
let vrefb_v = v(vrefb)
let vos_mv = 1000*(v(vrefb)/gain - v(vref))
let string_ua = 1e6*i(vstring)
let sourced = @iload[dc]
set sourced = "$&sourced"
let buffer_ua = 1e6*(i(vbuffer) - i(vstring) - sourced)
echo "vrefb_v = $&vrefb_v"
echo "vos_mv = $&vos_mv"
echo "string_ua = $&string_ua"
echo "buffer_ua = $&buffer_ua"

* read the internal nodes and the compensation capacitance
let cs_v = v(xbuf.cs)
let sa_v = v(xbuf.sa)
let d1_v = v(xbuf.d1)
let n1_v = v(xbuf.n1)
let pd_v = v(xbuf.pd)
let cc_pf = 1e12*(@m.xbuf.xmcca.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xbuf.xmccb.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xbuf.xmccc.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xbuf.xmccd.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xbuf.xmcce.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xbuf.xmccf.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xbuf.xmccg.msky130_fd_pr__pfet_g5v0d10v5[cgg])
echo "cs_v = $&cs_v"
echo "sa_v = $&sa_v"
echo "d1_v = $&d1_v"
echo "n1_v = $&n1_v"
echo "pd_v = $&pd_v"
echo "cc_pf = $&cc_pf"

* find the least saturation margin of the devices that must be saturated
* The self-cascodes' lower devices and the pair's source-side halves run below saturation
* by design. The probes name devices of the bgr_buf schematic, so they need a change once
* the leaf is drawn.
let margin_mv = 1e6
let margin = 1000*(abs(@m.xbuf.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmpab.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmpab.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmpbb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmpbb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmca.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmca.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmcb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmcb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmnat.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmnat.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmnbt.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmnbt.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmntt.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmntt.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
let margin = 1000*(abs(@m.xbuf.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuf.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
if margin < margin_mv
  let margin_mv = margin
end
echo "saturation_mv = $&margin_mv"

* step the load by 1 uA more sourced
let vrefb_unloaded = v(vrefb)
let stepped = sourced + 1e-6
set vrefb_unloaded = "$&vrefb_unloaded"
alter iload dc = $&stepped
op
let load_step_mv = 1000*abs(v(vrefb) - $vrefb_unloaded)
echo "load_step_mv = $&load_step_mv"
alter iload dc = $sourced

* read the supply gain to vrefb and vref
op
ac dec 20 1 10meg
let gain_db = db(v(vrefb))
let vref_db = db(v(vref))
meas ac psrr_dc_db find gain_db at=1
meas ac psrr_10k_db find gain_db at=10k
meas ac psrr_100k_db find gain_db at=100k
meas ac psrr_peak_db max gain_db
meas ac vref_100k_db find vref_db at=100k
set wr_vecnames
set wr_singlescale
wrdata blk_buf_ac.dat v(vrefb) v(vref)
.endc
.end
