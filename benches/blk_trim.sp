Abecurve output string and trim selector block test

* Supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* Stand-ins for MP4 and the ictat plus iexp currents
Iptat vdd iptat dc 4u
Ix vdd x dc 2.85u

* Trim pins through their source resistance
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim3 drive3 0 dc 0
Rtrim3 drive3 trim3 1k

* R1, R4 and R5 of the array carry no current here
Xres 0 0 0 iptat x e4 0 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_res
Xpnp 0 0 0 0 e4 bgr_pnp
Xtrim vdd 0 0 trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref bgr_trim

Cload vref 0 5p

.control
set num_threads=1

* Tighten the tolerances
* The default reltol leaves microvolts of solver error on the floating vref node, which would hide the tree leakage.
option reltol=1e-6 vntol=1e-10

* Read the logic high level
op
let supply_level = v(supply)
set first = $curplot

* Keep results in the constant plot across runs
setplot const
let vhigh = {$first}.supply_level
destroy {$first}
let vref_code = vector(16)
let tap_code = vector(16)
let wrong_codes = 0

* Step through the sixteen codes
let code = 0
while code lt 16
  let bits = code
  let bit0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit2 = bits - 2*floor(bits/2)
  let bit3 = floor(bits/2)
  let level0 = vhigh*bit0
  let level1 = vhigh*bit1
  let level2 = vhigh*bit2
  let level3 = vhigh*bit3
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  op

  let selected = v(vref)
  let expected = v(tap$&code)
  let vref_code[code] = selected
  let tap_code[code] = expected

* Find the tap nearest to vref
  let nearest = 0
  let distance = 1e3
  let index = 0
  while index lt 16
    let gap = abs(selected - v(tap$&index))
    if gap lt distance
      let distance = gap
      let nearest = index
    end
    let index = index + 1
  end
  if nearest ne code
    let wrong_codes = wrong_codes + 1
  end

  let vref_mv = selected*1e3
  let tap_mv = expected*1e3
  let error_uv = (selected - expected)*1e6
  echo "code $&code: vref $&vref_mv mV, tap$&code $&tap_mv mV, nearest tap$&nearest"
  set name = code$&code
  echo vref_{$name}_mv = $&vref_mv
  echo tap_{$name}_mv = $&tap_mv
  echo error_{$name}_uv = $&error_uv
  destroy $curplot
  let code = code + 1
end

* Summarise steps, monotonicity and tree error
let steps = (vref_code[1,15] - vref_code[0,14])*1e3
let trim_step_min_mv = vecmin(steps)
let trim_step_max_mv = vecmax(steps)
let trim_monotonic = trim_step_min_mv gt 0
let tree_error_uv = vecmax(abs(vref_code - tap_code))*1e6
echo trim_step_min_mv = $&trim_step_min_mv
echo trim_step_max_mv = $&trim_step_max_mv
echo trim_monotonic = $&trim_monotonic
echo tree_error_uv = $&tree_error_uv
echo trim_wrong_codes = $&wrong_codes
.endc

.end
