Abecurve code read by open trim pins

.param ramp=1u

* supply ramp, then a dip to 1.5 V for 10 us with 1 us edges
Vsupply supply 0 pwl(0 0 {ramp} {vdd} 400u {vdd} 401u 1.5 411u 1.5 412u {vdd})
Rsupply supply vdd 10

* trim pins left open
.include cells/abecurve.spice
Xdut vdd 0 vref open0 open1 open2 open3 abecurve
Cload vref 0 5p

.control
set num_threads=1
save v(vdd) v(vref) v(open0) v(open1) v(open2) v(open3) v(xdut.pup) v(xdut.xtrim.powerup) v(xdut.xtrim.select0) v(xdut.xtrim.select1) v(xdut.xtrim.select2) v(xdut.xtrim.select3)

* power up from zero, dip, and recover
tran 0.1u 700u 0 0.5u

* read the decoded selects before the dip and at the end; the row takes the code that is
* farther from 8, so a wrong code at either time fails it
let codes = vector(2)
let times = vector(2)
let times[0] = 399u
let times[1] = 699u
let index = 0
while index lt 2
  let when = times[index]
  meas tran supply_now find v(vdd) at=$&when
  meas tran select0_now find v(xdut.xtrim.select0) at=$&when
  meas tran select1_now find v(xdut.xtrim.select1) at=$&when
  meas tran select2_now find v(xdut.xtrim.select2) at=$&when
  meas tran select3_now find v(xdut.xtrim.select3) at=$&when
  meas tran pin3_now find v(open3) at=$&when
  meas tran pin0_now find v(open0) at=$&when
  let half = supply_now/2
  let open_code = (select0_now gt half) + 2*(select1_now gt half) + 4*(select2_now gt half) + 8*(select3_now gt half)
  let time_us = when*1e6
  echo "at $&time_us us: trim3 $&pin3_now V, trim0 $&pin0_now V, code $&open_code"
  let codes[index] = open_code
  let index = index + 1
end
let open_code_powerup = codes[0]
let open_code_dip = codes[1]
let open_code = codes[1]
if abs(codes[0] - 8) ge abs(codes[1] - 8)
  let open_code = codes[0]
end
echo "open_code_powerup = $&open_code_powerup"
echo "open_code_dip = $&open_code_dip"
echo "open_code = $&open_code"
.endc
.end
