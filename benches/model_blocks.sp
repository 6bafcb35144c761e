Abecurve block runs for the error-budget model

* supply through its source resistance, with the AC drive for the noise runs
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10

* Leaves in the order of the top cell, so that a mismatch sample draws the same values for
* every device as the whole reference does under the same seed. The blocks are cut where
* their currents enter the output string, and each cut is held at its level by a source.
Xstartup vdd 0 pg pgc pcas a pup bgr_startup
Xptat vdd 0 pg pcas ipo a a e1 r1s e3 bgr_ptat
Xbias vdd 0 pg pcas ncas bgr_bias
Xctat vdd 0 pgc pcas ir5s ico d6 d6 g6s bgr_ctat
Xexp vdd 0 pg pcas ieo g8 g8 d10s bgr_exp
Xpnp 0 e1 e2 e3 e4 bgr_pnp
Xres 0 r1t e2 sp sx se g6 ir5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_res
Xvgs 0 d6 g6 d10 ir5 bgr_vgs
Xtrim vdd 0 pup 0 0 0 vdd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref bgr_trim
Cload vref 0 5p

* current senses inside the generators
Vr1 r1s r1t dc 0
Vic g6s g6 dc 0
Vir5 ir5s ir5 dc 0
Vie d10s d10 dc 0

* PTAT output held near the top of R3, through a noiseless 1 kOhm for the noise run
* 1.25 V is the top of R3 at 27 C; the cascoded mirror makes the level matter by microvolts.
Vhp hp 0 dc 1.25
Rlp ipo hp 1k noisy=0

* CTAT and exponential outputs joined and held near node x
* Node x sits near VEB4 + R2 I4, 0.72 V at 27 C, and falls about 1.6 mV/C with VEB4.
Vico ico xj dc 0
Vieo ieo xj dc 0
Bhx hx 0 v = 0.72 - 1.6m*(temper - 27)
Rlx xj hx 1k noisy=0

* Q4 on a test current
* 5 uA lies below Q4's 6 to 9 uA over temperature, and the 10 uA point at the corner
* temperature gives the slope that carries VEB4 to the current the generators set.
Ie4 0 e4s dc 5u
Vq4 e4s e4 dc 0

* output string and selector on test currents, code 8
* 4 uA is near M1 IP and 3 uA near IC + IE, so each unit runs at about its own current.
Istring 0 spi dc 4u
Vsp spi sp dc 0
Ishunt 0 sx dc 3u
Vse se 0 dc 0

* the run's temperature, read by the sweep plan below
Btempsense tempsense 0 v = temper

* The operating point and the first point of each sweep are solved afresh and can
* land in the start-up's low-current state, so the loop nodes are seeded on the
* running state.
.nodeset v(pg)={vdd - 1.37} v(pgc)={vdd - 1.37} v(a)=1.79

* Each point of a temperature sweep starts from the one before it, as in the temperature
* bench: an event-driven bridge on ground, and a reltol at which the solution does not
* depend on the path that reached it.
atick [0] [tick] tick_bridge
.model tick_bridge adc_bridge
.option reltol=1e-5 itl1=500 itl2=500

.control
set num_threads=1
* a point that fails every stepping method stops the sweep, not a 10 us transient
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

* Read the operating point at the corner's temperature
op
let corner_temp = v(tempsense)
set corner = $&corner_temp
echo "corner_temp = $&corner_temp"
let gm_id_mn1 = @m.xptat.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xptat.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_id_mp1 = @m.xptat.xmp1t.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xptat.xmp1t.msky130_fd_pr__pfet_g5v0d10v5[id])
let gm_id_mp5 = @m.xctat.xmp5ta.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xctat.xmp5ta.msky130_fd_pr__pfet_g5v0d10v5[id])
let gm_id_mp10 = @m.xexp.xmp10t.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xexp.xmp10t.msky130_fd_pr__pfet_g5v0d10v5[id])
let gm_id_mn10 = @m.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "gm_id_mn1 = $&gm_id_mn1"
echo "gm_id_mp1 = $&gm_id_mp1"
echo "gm_id_mp5 = $&gm_id_mp5"
echo "gm_id_mp10 = $&gm_id_mp10"
echo "gm_id_mn10 = $&gm_id_mn10"

* Read Q4 at a second current for its slope factor
let veb4_low = v(e4)
let iq4_low = i(vq4)
echo "veb4_low = $&veb4_low"
echo "iq4_low = $&iq4_low"
alter ie4 dc = 10u
op
let veb4_high = v(e4)
let iq4_high = i(vq4)
echo "veb4_high = $&veb4_high"
echo "iq4_high = $&iq4_high"
alter ie4 dc = 5u

* Sweep in 5 C steps from the corner's own temperature, on the grid of the temperature bench
save v(tempsense) v(e1) v(e2) v(r1t) v(e4) v(g6) v(ir5) v(sx) i(vr1) i(vic) i(vir5) i(vie) i(vhp) i(vico) i(vieo) i(vq4) i(vsp) i(vse) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) @m.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xvgs.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vth]
if $corner < 0
  dc temp -40 125 5
  let vth_mn10 = @m.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let vth_mn6 = @m.xvgs.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vth]
  wrdata blocks.dat v(tempsense) v(e1) v(e2) v(r1t) v(e4) v(g6) v(ir5) v(sx) i(vr1) i(vic) i(vir5) i(vie) i(vhp) i(vico) i(vieo) i(vq4) i(vsp) i(vse) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) vth_mn10 vth_mn6
else
  if $corner > 100
    dc temp 125 -40 -5
  else
    dc temp 25 125 5
    let vth_mn10 = @m.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[vth]
    let vth_mn6 = @m.xvgs.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vth]
    wrdata blocks_hot.dat v(tempsense) v(e1) v(e2) v(r1t) v(e4) v(g6) v(ir5) v(sx) i(vr1) i(vic) i(vir5) i(vie) i(vhp) i(vico) i(vieo) i(vq4) i(vsp) i(vse) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) vth_mn10 vth_mn6
    op
    dc temp 25 -40 -5
  end
  let vth_mn10 = @m.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let vth_mn6 = @m.xvgs.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vth]
  wrdata blocks.dat v(tempsense) v(e1) v(e2) v(r1t) v(e4) v(g6) v(ir5) v(sx) i(vr1) i(vic) i(vir5) i(vie) i(vhp) i(vico) i(vieo) i(vq4) i(vsp) i(vse) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) vth_mn10 vth_mn6
end

* Output current noise at 1 kHz with each device's share
* The sweep's save list would hide the device contributions.
save all
op
let noise_temp = v(tempsense)
echo "noise_temp = $&noise_temp"
noise v(ipo, hp) vsupply lin 1 1k 1k 1
wrdata noise_ptat.dat all
noise v(xj, hx) vsupply lin 1 1k 1k 1
wrdata noise_x.dat all
.endc
.end
