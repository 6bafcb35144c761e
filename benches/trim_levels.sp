Abecurve trim at a 1.8 V logic high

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
* The selector alone, because an operating point of the whole reference taken afresh
* for each code can stop in the start-up's low-current state at some codes.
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
