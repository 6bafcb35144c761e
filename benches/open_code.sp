Abecurve codes read by open trim pins

.param ramp=1u

* supply ramp, then a dip to 1.5 V for 10 us with 1 us edges
Vsupply supply 0 pwl(0 0 {ramp} {vdd} 400u {vdd} 401u 1.5 411u 1.5 412u {vdd})
Rsupply supply vdd 10

* trim and magnitude pins left open
.include cells/abecurve.spice
Xdut vdd 0 vref open0 open1 open2 open3 vrefb mopen0 mopen1 mopen2 mopen3 mopen4 mopen5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

.control
set num_threads=1
save v(vdd) v(vref) v(vrefb) v(open0) v(open3) v(mopen0) v(mopen5) v(xdut.pup) v(xdut.xtrim.select0) v(xdut.xtrim.select1) v(xdut.xtrim.select2) v(xdut.xtrim.select3) v(xdut.xmtrim.select0) v(xdut.xmtrim.select1) v(xdut.xmtrim.select2) v(xdut.xmtrim.select3) v(xdut.xmtrim.select4) v(xdut.xmtrim.select5)

* power up from zero, dip, and recover
tran 0.1u 700u 0 0.5u

* Read the decoded selects before the dip and at the end. Each row takes the code that is
* farther from its open code, so a wrong code at either time fails it.
let codes = vector(2)
let mcodes = vector(2)
let times = vector(2)
let times[0] = 399u
let times[1] = 699u
let index = 0
while index lt 2
  let when = times[index]
  let readings = vector(11)
  let slot = 0
  foreach node vdd xdut.xtrim.select0 xdut.xtrim.select1 xdut.xtrim.select2 xdut.xtrim.select3 xdut.xmtrim.select0 xdut.xmtrim.select1 xdut.xmtrim.select2 xdut.xmtrim.select3 xdut.xmtrim.select4 xdut.xmtrim.select5
    let reading = -1
    meas tran reading find v($node) at=$&when
    if reading lt -0.5
      echo "Error: the reading of $node at $&when s failed"
    end
    let readings[slot] = reading
    let slot = slot + 1
  end
  let half = readings[0]/2
  let code = (readings[1] gt half) + 2*(readings[2] gt half) + 4*(readings[3] gt half) + 8*(readings[4] gt half)
  let mcode = (readings[5] gt half) + 2*(readings[6] gt half) + 4*(readings[7] gt half) + 8*(readings[8] gt half) + 16*(readings[9] gt half) + 32*(readings[10] gt half)
  let time_us = when*1e6
  echo "at $&time_us us: TC code $&code, magnitude code $&mcode"
  let codes[index] = code
  let mcodes[index] = mcode
  let index = index + 1
end
let open_code_powerup = codes[0]
let open_code_dip = codes[1]
let open_code = codes[1]
if abs(codes[0] - 8) ge abs(codes[1] - 8)
  let open_code = codes[0]
end
let mopen_code_powerup = mcodes[0]
let mopen_code_dip = mcodes[1]
let mopen_code = mcodes[1]
if abs(mcodes[0] - 32) ge abs(mcodes[1] - 32)
  let mopen_code = mcodes[0]
end
echo "open_code_powerup = $&open_code_powerup"
echo "open_code_dip = $&open_code_dip"
echo "open_code = $&open_code"
echo "mopen_code_powerup = $&mopen_code_powerup"
echo "mopen_code_dip = $&mopen_code_dip"
echo "mopen_code = $&mopen_code"
.endc
.end
