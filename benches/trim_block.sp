Abecurve trim selector block test

* Supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* Trim pins through their source resistance
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim3 drive3 0 dc 0
Rtrim3 drive3 trim3 1k

* Stand-in for the output string: two units a tap and two at each end, 8 mV a tap
Vhigh high 0 dc 1.308
Vlow low 0 dc 1.172
XRh0 high top 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRh1 top tap15 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa14 tap15 mid14 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb14 mid14 tap14 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa13 tap14 mid13 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb13 mid13 tap13 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa12 tap13 mid12 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb12 mid12 tap12 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa11 tap12 mid11 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb11 mid11 tap11 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa10 tap11 mid10 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb10 mid10 tap10 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa9 tap10 mid9 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb9 mid9 tap9 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa8 tap9 mid8 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb8 mid8 tap8 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa7 tap8 mid7 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb7 mid7 tap7 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa6 tap7 mid6 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb6 mid6 tap6 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa5 tap6 mid5 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb5 mid5 tap5 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa4 tap5 mid4 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb4 mid4 tap4 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa3 tap4 mid3 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb3 mid3 tap3 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa2 tap3 mid2 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb2 mid2 tap2 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa1 tap2 mid1 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb1 mid1 tap1 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRa0 tap1 mid0 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRb0 mid0 tap0 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRl1 tap0 bottom 0 sky130_fd_pr__res_high_po_1p41 l=3.2
XRl0 bottom low 0 sky130_fd_pr__res_high_po_1p41 l=3.2

Xdut vdd 0 0 trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vref bgr_trim
Cload vref 0 5p

.control
set num_threads=1

* Tighten the tolerances
* The default reltol leaves microvolts of solver error on vref, which would hide the tree leakage.
option reltol=1e-6 vntol=1e-10

* Read the logic high level
op
let supply_level = v(supply)
set first = $curplot
setplot const
let vhigh = {$first}.supply_level
destroy {$first}

* Run the end codes, the design centre and its neighbours
let codes = vector(5)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 8
let codes[3] = 9
let codes[4] = 15
let errors = vector(5)
let levels = vector(5)
let index = 0
while index lt 5
  let code = codes[index]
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
  let levels[index] = v(vref)
  let errors[index] = v(vref) - v(tap$&code)
  let vref_mv = v(vref)*1e3
  let error_uv = errors[index]*1e6
  echo "code $&code: vref $&vref_mv mV, off its tap by $&error_uv uV"
  destroy $curplot
  let index = index + 1
end

* Summarise the tree error and the step at the design centre
let tree_error_uv = vecmax(abs(errors))*1e6
let step_8_9_mv = (levels[3] - levels[2])*1e3
echo "tree_error_uv = $&tree_error_uv"
echo "step_8_9_mv = $&step_8_9_mv"
.endc

.end
