Threshold and exponential current generators block test

* Supply through its source resistance
Vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
Rsupply supply vdd 10

* Stand-in for the PTAT mirror gate, a k = 1 pair on a PTAT sink
* The tanh term turns the ideal sink off near 0 V, so that it cannot drag pg below ground while the supply ramps.
XMPGt pg1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMPGb pg pg pg1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
Bsink pg 0 i = 2u*(temper + 273.15)/300.15*tanh(max(v(pg), 0)/0.1)

* Stand-in for the cascode line
Bpcas pcas 0 v = max(v(vdd) - 1.6, 0)

* Bench start-up, released at 10 us
* The pulse is held low in DC, so operating points rely on the nodeset below.
Vkick kick 0 dc 0 pulse(0 {vdd} 1u 1u 1u 7u 1)
XMKICK pgc kick 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3
.nodeset v(pgc)={vdd - 1.4}

* Blocks under test
Xctat vdd 0 pgc pcas ir5c ictat d6 d6 g6 bgr_ctat
Vir5 ir5c ir5 dc 0
Xexp vdd 0 pg pcas iexp g8 g8 d10 bgr_exp
Xvgs 0 d6 g6 d10 ir5 bgr_vgs
* the string side of the array is left idle
Xres 0 0 0 0 0 0 g6 ir5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bgr_res

* Node x held at its level
Vxctat ictat 0 dc 0.75
Vxexp iexp 0 dc 0.75

* Bench-only trim of the R5 current, swept to read MN10 gm/ID
Iprobe 0 ir5 dc 0

.control
set num_threads=1
option noinit
let kboltz_q = 8.617333e-5

* Step through the temperature corners
foreach tc -40 27 125
  set tname = $tc
  if $tc lt 0
    set tname = m40
  end
  option temp=$tc

  * Read the operating point
  op
  let supply_level = v(supply)
  set supply_level = $&supply_level
  let ic_ua_{$tname} = @m.xctat.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
  let ictat_ua_{$tname} = i(vxctat)*1e6
  let ir5_ua_{$tname} = i(vir5)*1e6
  let v5_v_{$tname} = v(ir5)
  let vgs6_v_{$tname} = v(g6)
  let ie_ua_{$tname} = i(vxexp)*1e6
  let vth10_minus_v5_v_{$tname} = @m.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[vth] - v(ir5)
  let beta_{$tname} = v(ir5)/v(g6)
  print ic_ua_{$tname} ictat_ua_{$tname} ir5_ua_{$tname} v5_v_{$tname} vgs6_v_{$tname} ie_ua_{$tname} vth10_minus_v5_v_{$tname} beta_{$tname}
  let ibranch = vector(4)
  let ibranch[0] = ic_ua_{$tname}
  let ibranch[1] = ir5_ua_{$tname}
  let ibranch[2] = ie_ua_{$tname}
  let ibranch[3] = @m.xexp.xmn9.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
  let ibranch_min_ua_{$tname} = vecmin(ibranch)
  print ibranch_min_ua_{$tname}

  * Check the saturation margins
  * A series pair counts as one long device, so its margin is the pair's VSD less the VDSAT of its lower half.
  let vds_margin = vector(12)
  let vds_margin[0] = abs(@m.xvgs.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xvgs.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let vds_margin[1] = abs(@m.xctat.xmn5.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xctat.xmn5.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let vds_margin[2] = v(vdd) - v(xctat.d6) - abs(@m.xctat.xmp6b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[3] = v(vdd) - v(xctat.p5c) - abs(@m.xctat.xmp5b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[4] = abs(@m.xctat.xmc5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xctat.xmc5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[5] = v(vdd) - v(xctat.p7c) - abs(@m.xctat.xmp7b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[6] = abs(@m.xctat.xmc7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xctat.xmc7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[7] = abs(@m.xexp.xmn8.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xexp.xmn8.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let vds_margin[8] = v(vdd) - v(xexp.p9c) - abs(@m.xexp.xmp9b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[9] = abs(@m.xexp.xmc9.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xexp.xmc9.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[10] = v(vdd) - v(xexp.p10c) - abs(@m.xexp.xmp10b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vds_margin[11] = abs(@m.xexp.xmc10a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xexp.xmc10a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let sat_margin_v_{$tname} = vecmin(vds_margin)
  print sat_margin_v_{$tname}

  * Sweep the R5 current and read MN10 gm/ID against its steepest value
  * The steepest slope of IE against V5 stands in for 1/(n VT), so the figure is gm/ID times n VT.
  dc iprobe -1u 1.6u 10n
  let gmid = deriv(ln(i(vxexp)))/deriv(v(ir5))
  meas dc gmid_op_{$tname} find gmid at=0
  meas dc gmid_peak_{$tname} max gmid
  let gmid_nvt_{$tname} = gmid_op_{$tname}/gmid_peak_{$tname}
  let n_{$tname} = 1/(gmid_peak_{$tname}*kboltz_q*($tc + 273.15))
  print n_{$tname} gmid_nvt_{$tname}
end

* Step the supply at 125 C
option temp=125
alter vsupply dc=3.0
op
let ic_low = @m.xctat.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id]
let ie_low = i(vxexp)
let ictat_low = i(vxctat)
set ic_low = $&ic_low
set ie_low = $&ie_low
set ictat_low = $&ictat_low
alter vsupply dc=3.6
op
let dic_line_pct = 100*(@m.xctat.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id] - $ic_low)/$ic_low
let dictat_line_pct = 100*(i(vxctat) - $ictat_low)/$ictat_low
let die_line_pct = 100*(i(vxexp) - $ie_low)/$ie_low
let die_line_na = 1e9*(i(vxexp) - $ie_low)
print dic_line_pct dictat_line_pct die_line_pct die_line_na

* Start from zero at both ends and check the state after release
* Tighten the tolerances first, because the default reltol lets the microamp outputs drift by percents in a long transient.
option reltol=1e-5 abstol=1e-14 vntol=1e-8
alter vsupply dc=$supply_level
foreach tc -40 125
  set tname = $tc
  if $tc lt 0
    set tname = m40
  end
  option temp=$tc
  op
  let ictat_op = i(vxctat)
  let ie_op = i(vxexp)
  set ictat_op = $&ictat_op
  set ie_op = $&ie_op
  tran 100n 200u
  meas tran ictat_end_{$tname} find i(vxctat) at=200u
  meas tran ie_end_{$tname} find i(vxexp) at=200u
  let ic_hold_{$tname} = ictat_end_{$tname}/$ictat_op
  let ie_hold_{$tname} = ie_end_{$tname}/$ie_op
  print ic_hold_{$tname} ie_hold_{$tname}
end
.endc

.end
