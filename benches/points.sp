Abecurve branch currents, saturation margins and dVEB

* supply and trim pins through their source resistance, ramped for the power-ups
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vtrim3 drive3 0 dc {vdd} pwl(0 0 10u {vdd})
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

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

* replica of one MN10 unit for its weak-inversion limit, at the same drain voltage
XMreplica dreplica greplica 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
Vgreplica greplica 0 dc 0.5
Vdreplica dreplica 0 dc 1.0

* replica of one MN1 or MN2 unit at the pair's own source, drain and gate voltages;
* its geometry must follow the unit in cells/bgr_ptat.spice
XMpair dpair gpair spair 0 sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14 ad=7 as=7 pd=29 ps=29
Vspair spair 0 dc 0.7
Vgspair gpair spair dc 0.5
Vdspair dpair spair dc 1.0

* Each point of a replica sweep would re-solve the whole reference, so the reference's
* supply is switched off while a replica is swept, and a 1 TOhm node shunt lets those
* points converge without gmin stepping.
.option rshunt=1e12

* the run's temperature, for VT ln 8
Btempsense tempsense 0 v = temper

.control
set num_threads=1
* an operating point that fails every stepping method stops the bench, not a 10 us transient
optran 1 1 1 0 0 0

* Every reading of the reference is taken at the end of a power-up from zero, because a
* fresh operating point of the whole reference can fail every stepping method at sf and
* fs, -40 C, and the device values read below are those of the last time point.
save v(xdut.e1) v(xdut.e2) v(xdut.r1t) v(xdut.xptat.ng) v(tempsense) i(vdspair) i(vdreplica)
tran 0.5u 200u

* dVEB of the core against VT ln 8 at the corner's own temperature
let last = length(time) - 1
let dveb_mv = 1000*(v(xdut.e1)[last] - v(xdut.e2)[last])
let vtln8_mv = 1000*1.380649e-23*(v(tempsense)[last] + 273.15)/1.602176634e-19*ln(8)
let dveb_error_pct = 100*(dveb_mv/vtln8_mv - 1)
echo "dveb_mv = $&dveb_mv"
echo "vtln8_mv = $&vtln8_mv"
echo "dveb_error_pct = $&dveb_error_pct"
* saturation margin of every stack at the corner's own temperature
* A series pair of mirror devices is judged at its lower device, because the upper one
* works in triode by design as part of one long device. The buffer's self-cascoded NMOS
* mirror is judged at its upper, short device for the same reason.
let margin = 10
foreach device xptat.xmn1a xptat.xmn2a xptat.xmn3a xbias.xmb2 xbias.xmb3 xctat.xmn5 xvgs.xmn6 xexp.xmn8 xexp.xmn9 xvgs.xmn10_1 xbuf.xmnat xbuf.xmnbt xbuf.xmntt
  let m = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  if m lt margin
    let margin = m
    set tightest = $device
  end
end
foreach device xptat.xmp1b xptat.xmp2b xptat.xmp3b xptat.xmp4ba xptat.xmc1 xptat.xmc2 xptat.xmc3 xptat.xmc4a xbias.xmb1b xbias.xmb4 xctat.xmp5ba xctat.xmc5a xctat.xmp6ba xctat.xmp7ba xctat.xmc7a xctat.xmp8ba xctat.xmc8a xexp.xmp9b xexp.xmc9 xexp.xmp10b xexp.xmc10a xexp.xmp12b xexp.xmc12a xstartup.xmsp2 xstartup.xmsp3 xstartup.xmsc2 xstartup.xmsc3a xbuf.xmt xbuf.xmpab xbuf.xmpbb xbuf.xmca xbuf.xmcb xbuf.xmpo
  let m = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if m lt margin
    let margin = m
    set tightest = $device
  end
end
let sat_margin_mv = 1000*margin
echo "tightest stack: $tightest"
echo "sat_margin_mv = $&sat_margin_mv"

* inversion coefficient of MN1 and MN2 at the corner's own temperature, from gm/ID against
* the replica's weak-inversion peak 1/(n VT) and the EKV form gm n VT / ID = 2 / (1 + sqrt(1 + 4 IC))
* The peak is the first maximum met walking down from strong inversion, as in tools/gmid.py,
* because the kit's model shows a second, spurious gm/ID rise below about 1e-10 A/um.
foreach pair xptat.xmn1a:e1:xmn1a xptat.xmn2a:r1t:xmn2a
  set device = `echo $pair | cut -d: -f1`
  set source = `echo $pair | cut -d: -f2`
  set short = `echo $pair | cut -d: -f3`
  let pair_gmid = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[id]
  echo "{$short}_gmid = $&pair_gmid"
  let {$short}_gmid = pair_gmid
  let {$short}_vds = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let {$short}_vs = v(xdut.{$source})[last]
  let {$short}_vgs = v(xdut.xptat.ng)[last] - v(xdut.{$source})[last]
end

* sweep each replica with the reference's supply off
alter vsupply dc = 0
alter vtrim3 dc = 0
foreach short xmn1a xmn2a
  let pair_vs = tran1.{$short}_vs
  let pair_vds = tran1.{$short}_vds
  let sweep_start = tran1.{$short}_vgs - 0.3
  let sweep_stop = tran1.{$short}_vgs + 0.1
  set vs_value = "$&pair_vs"
  set vds_value = "$&pair_vds"
  set start_value = "$&sweep_start"
  set stop_value = "$&sweep_stop"
  alter vspair dc = $vs_value
  alter vdspair dc = $vds_value
  dc vgspair $start_value $stop_value 0.02
  let gmid_pair = deriv(ln(abs(i(vdspair))))

  * walk down from strong inversion to the first maximum
  let index = length(gmid_pair) - 1
  while index > 0
    let below = gmid_pair[index - 1]
    let here = gmid_pair[index]
    if below le here
      break
    end
    let index = index - 1
  end
  let pair_peak = gmid_pair[index]
  let pair_ratio = tran1.{$short}_gmid/pair_peak
  let pair_ic = ((2/pair_ratio - 1)^2 - 1)/4
  echo "{$short}_peak = $&pair_peak"
  echo "{$short}_wi_ratio = $&pair_ratio"
  echo "{$short}_ic = $&pair_ic"
end

* lowest branch current at 125 C, whatever the corner's temperature
set temp = 125
tran 0.5u 200u
let lowest = 1
* A branch drawn as equal parallel units is read from one unit times their count.
foreach item xptat.xmp1b:1 xptat.xmp2b:1 xptat.xmp3b:1 xptat.xmp4ba:2 xbias.xmb1b:1 xbias.xmb4:1 xctat.xmp5ba:2 xctat.xmp6ba:2 xctat.xmp7ba:2 xctat.xmp8ba:2 xexp.xmp9b:1 xexp.xmp10b:1 xexp.xmp12b:1 xstartup.xmr:1 xstartup.xmblp:1 xstartup.xmblc:1 xstartup.xmsp2:1 xstartup.xmsc2:1 xbuf.xmca:1 xbuf.xmcb:1 xbuf.xmpd:1 xbuf.xmpo:1
  set device = `echo $item | cut -d: -f1`
  set units = `echo $item | cut -d: -f2`
  let current = $units*abs(@m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[id])
  if current lt lowest
    let lowest = current
    set weakest = $device
  end
end
let branch_min_ua = 1e6*lowest
echo "weakest branch: $weakest"
echo "branch_min_ua = $&branch_min_ua"

* MN10 gm/ID at 125 C against the replica's weak-inversion peak 1/(n VT)
let mn10_gmid = @m.xdut.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xdut.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let mn10_vds = @m.xdut.xvgs.xmn10_1.msky130_fd_pr__nfet_g5v0d10v5[vds]
echo "mn10_gmid = $&mn10_gmid"
set gmid_value = "$&mn10_gmid"
set vds_value = "$&mn10_vds"
alter vdreplica dc = $vds_value
alter vsupply dc = 0
alter vtrim3 dc = 0
dc vgreplica 0.2 1.2 0.005
let gmid_replica = deriv(ln(abs(i(vdreplica))))
let gmid_peak = vecmax(gmid_replica)
let mn10_wi_ratio = $gmid_value/gmid_peak
echo "gmid_peak = $&gmid_peak"
echo "mn10_wi_ratio = $&mn10_wi_ratio"

.endc
.end
