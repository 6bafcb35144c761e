Abecurve magnitude selector block test

.param ramp=1u
.csparam ramp_time={ramp}

* Supply through its source resistance, with a dip to 1.5 V for 10 us after the power-up
Vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd} {ramp + 200u} {vdd} {ramp + 201u} 1.5 {ramp + 211u} 1.5 {ramp + 212u} {vdd})
Rsupply supply vdd 10

* Stand-in for the start-up's injector gate
* The shape follows the whole reference's schematic at tt: pup rises to 1.2 V late in the
* ramp, falls to 7 mV about 22 us after it, and rises again for 6 us when the supply returns
* from the dip. The operating points take the dc value, the running core.
Vpup pup 0 dc 0 pwl(0 0 {0.6*ramp} 0 {0.9*ramp} 1.2 {ramp + 20u} 1.2 {ramp + 22u} 0.007 {ramp + 212u} 0.007 {ramp + 213u} 1.2 {ramp + 218u} 1.2 {ramp + 219u} 0.007)

* Ideal output level on the string, its foot read by its own source
Vout vrefb 0 dc 1.5
Vfoot foot 0 dc 0
Xfb foot vrefb mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 bgr_fb

* Magnitude pins through their source resistance
Vmtrim0 drive0 0 dc 0
Rmtrim0 drive0 mtrim0 1k
Vmtrim1 drive1 0 dc 0
Rmtrim1 drive1 mtrim1 1k
Vmtrim2 drive2 0 dc 0
Rmtrim2 drive2 mtrim2 1k
Vmtrim3 drive3 0 dc 0
Rmtrim3 drive3 mtrim3 1k
Vmtrim4 drive4 0 dc 0
Rmtrim4 drive4 mtrim4 1k
Vmtrim5 drive5 0 dc 0
Rmtrim5 drive5 mtrim5 1k

Xmtrim vdd 0 pup mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 fb bgr_mtrim

.control
set num_threads=1

* Tighten the tolerances
* fb is a high-impedance node, and the default reltol would hide microvolts of tree error.
option reltol=1e-6 vntol=1e-10 abstol=1e-15

* Read the supply level
op
let supply_level = v(supply)
let iq_low = -i(vsupply)
set first = $curplot

* Keep results in the constant plot across runs
setplot const
let vhigh = {$first}.supply_level
let iq_low_ua = {$first}.iq_low*1e6
destroy {$first}
let codes = vector(5)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 33
let codes[4] = 63
let half = vhigh/2
let tree_error_uv = 0
let tree_leak_na = 0
let wrong_codes = 0
let pin_ua = 0
let pins_ua = 0
let rail_ua = 0
let unpowered_ua = 0

* Step through the codes
let slot = 0
while slot lt 5
  let code = codes[slot]
  let bits = code
  let pin = 0
  while pin lt 6
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let level = vhigh*bit
    alter vmtrim$&pin dc = level
    let pin = pin + 1
  end
  op
  let decoded = (v(xmtrim.select0) gt half) + 2*(v(xmtrim.select1) gt half) + 4*(v(xmtrim.select2) gt half) + 8*(v(xmtrim.select3) gt half) + 16*(v(xmtrim.select4) gt half) + 32*(v(xmtrim.select5) gt half)
  if decoded ne code
    let wrong_codes = wrong_codes + 1
  end
  let error_uv = (v(fb) - v(mtap$&code))*1e6
  if abs(error_uv) gt tree_error_uv
    let tree_error_uv = abs(error_uv)
  end
  let fb_mv = v(fb)*1e3
  let leak_na = (-i(vout) - i(vfoot))*1e9
  echo "code $&code: decoded $&decoded, fb $&fb_mv mV, fb - mtap$&code $&error_uv uV, string leakage $&leak_na nA"
  destroy $curplot
  let slot = slot + 1
end

* Read the tree's leakage at code 32
* gmin shrinks to 1e-14 for this point alone. The default across the tree's 252 junctions
* draws 0.3 nA from the taps, as much as their own leakage at 125 C, and at 1e-15 the
* point does not converge at tt.
alter vmtrim5 dc = vhigh
let pin = 0
while pin lt 5
  alter vmtrim$&pin dc = 0
  let pin = pin + 1
end
option gmin=1e-14
op
let decoded = (v(xmtrim.select0) gt half) + 2*(v(xmtrim.select1) gt half) + 4*(v(xmtrim.select2) gt half) + 8*(v(xmtrim.select3) gt half) + 16*(v(xmtrim.select4) gt half) + 32*(v(xmtrim.select5) gt half)
if decoded ne 32
  let wrong_codes = wrong_codes + 1
end
let tree_leak_na = (-i(vout) - i(vfoot))*1e9
echo "code 32 with gmin 1e-14: decoded $&decoded, string leakage $&tree_leak_na nA"
destroy $curplot
option gmin=1e-12

* Add one pin at a time at 1.8 V to the supply current
let pin = 0
while pin lt 6
  let other = 0
  while other lt 6
    alter vmtrim$&other dc = 0
    let other = other + 1
  end
  alter vmtrim$&pin dc = 1.8
  op
  let added_ua = -i(vsupply)*1e6 - iq_low_ua
  let source_ua = i(vmtrim$&pin)*1e6
  echo "mtrim$&pin at 1.8 V: supply current added $&added_ua uA, into the driver $&source_ua uA"
  if added_ua gt pin_ua
    let pin_ua = added_ua
  end
  destroy $curplot
  let pin = pin + 1
end

* Hold all six at 1.8 V, then at the supply
let pin = 0
while pin lt 6
  alter vmtrim$&pin dc = 1.8
  let pin = pin + 1
end
op
let pins_ua = -i(vsupply)*1e6 - iq_low_ua
destroy $curplot
let pin = 0
while pin lt 6
  alter vmtrim$&pin dc = vhigh
  let pin = pin + 1
end
op
let rail_ua = -i(vsupply)*1e6 - iq_low_ua
destroy $curplot

* Hold the six pins at 1.8 V with the supply at 0 V
let pin = 0
while pin lt 6
  alter vmtrim$&pin dc = 1.8
  let pin = pin + 1
end
alter vsupply dc = 0
op
let unpowered_ua = (i(vmtrim0) + i(vmtrim1) + i(vmtrim2) + i(vmtrim3) + i(vmtrim4) + i(vmtrim5))*(-1e6)
echo "six pins at 1.8 V, supply at 0 V: $&unpowered_ua uA into the pins"
destroy $curplot
alter vsupply dc = vhigh

* Power up with the six pins open
* Opening a pin is a 1e15 ohm source resistance, a few femtoamperes at most.
let pin = 0
while pin lt 6
  alter rmtrim$&pin = 1e15
  let pin = pin + 1
end
echo "power-up from zero with the six pins open"
save i(vsupply) v(vdd) v(pup) v(mtrim0) v(mtrim5) v(xmtrim.powerup) v(xmtrim.select0) v(xmtrim.select1) v(xmtrim.select2) v(xmtrim.select3) v(xmtrim.select4) v(xmtrim.select5)
let stop = ramp_time + 300u
tran 0.1u $&stop 0 0.5u

* Read the decoded selects before the dip and at the end
* The code farther from 32 is kept, so a wrong code at either time shows.
let codes = vector(2)
let times = vector(2)
let times[0] = ramp_time + 199u
let times[1] = ramp_time + 299u
let index = 0
while index lt 2
  let when = times[index]
  meas tran supply_now find v(vdd) at=$&when
  meas tran select0_now find v(xmtrim.select0) at=$&when
  meas tran select1_now find v(xmtrim.select1) at=$&when
  meas tran select2_now find v(xmtrim.select2) at=$&when
  meas tran select3_now find v(xmtrim.select3) at=$&when
  meas tran select4_now find v(xmtrim.select4) at=$&when
  meas tran select5_now find v(xmtrim.select5) at=$&when
  meas tran pin5_now find v(mtrim5) at=$&when
  meas tran pin0_now find v(mtrim0) at=$&when
  meas tran supply_current_now find i(vsupply) at=$&when
  let half_now = supply_now/2
  let open_code = (select0_now gt half_now) + 2*(select1_now gt half_now) + 4*(select2_now gt half_now) + 8*(select3_now gt half_now) + 16*(select4_now gt half_now) + 32*(select5_now gt half_now)
  let open_ua = -supply_current_now*1e6
  let time_us = when*1e6
  echo "open pins at $&time_us us: mtrim5 $&pin5_now V, mtrim0 $&pin0_now V, code $&open_code, supply $&open_ua uA"
  let codes[index] = open_code
  let index = index + 1
end
let mopen_code = codes[1]
if abs(codes[0] - 32) ge abs(codes[1] - 32)
  let mopen_code = codes[0]
end

echo mopen_code = $&mopen_code
echo tree_error_uv = $&tree_error_uv
echo tree_leak_na = $&tree_leak_na
echo wrong_codes = $&wrong_codes
echo pin_ua = $&pin_ua
echo pins_ua = $&pins_ua
echo rail_ua = $&rail_ua
echo unpowered_ua = $&unpowered_ua
.endc

.end
