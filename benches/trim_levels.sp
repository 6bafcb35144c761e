Abecurve trim at a 1.8 V logic high

* supply and trim pins through their source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Vtrim3 drive3 0 dc 0
Rtrim3 drive3 trim3 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 abecurve
Cload vref 0 5p

.control
set num_threads=1

* tighten the tolerances
* The default reltol leaves microvolts of solver error on vref, which would hide the difference sought here.
option reltol=1e-6 vntol=1e-10

* read the supply level
op
let supply_level = v(supply)
set first = $curplot
setplot const
let highs = vector(2)
let highs[0] = {$first}.supply_level
let highs[1] = 1.8
destroy {$first}
let vref_high = vector(32)
let iq_high = vector(32)

* step through the codes at each high level
let code = 0
while code lt 16
  let bits = code
  let bit0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit2 = bits - 2*floor(bits/2)
  let bit3 = floor(bits/2)
  let level = 0
  while level lt 2
    let high = highs[level]
    let level0 = high*bit0
    let level1 = high*bit1
    let level2 = high*bit2
    let level3 = high*bit3
    alter vtrim0 dc = level0
    alter vtrim1 dc = level1
    alter vtrim2 dc = level2
    alter vtrim3 dc = level3
    op
    let slot = 2*code + level
    let vref_high[slot] = v(vref)
    let iq_high[slot] = -i(vsupply)
    destroy $curplot
    let level = level + 1
  end
  let vref_mv = 1000*vref_high[2*code]
  let error_uv = 1e6*(vref_high[2*code + 1] - vref_high[2*code])
  echo "code $&code: vref $&vref_mv mV, 1.8 V high minus supply high $&error_uv uV"
  let code = code + 1
end

* summarise the error and the input stage current
let low_high_err_mv = 0
let index = 0
while index lt 16
  let error = 1000*abs(vref_high[2*index + 1] - vref_high[2*index])
  if error gt low_high_err_mv
    let low_high_err_mv = error
  end
  let index = index + 1
end
let input_ua_1v8 = 1e6*(iq_high[31] - iq_high[30])/4
echo "input_ua_1v8 = $&input_ua_1v8"
echo "low_high_err_mv = $&low_high_err_mv"
.endc
.end
