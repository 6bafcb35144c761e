Abecurve feedback string block test

* Ideal output level on the string
Vout vrefb 0 dc 1.5

Xfb 0 vrefb mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31 mtap32 mtap33 mtap34 mtap35 mtap36 mtap37 mtap38 mtap39 mtap40 mtap41 mtap42 mtap43 mtap44 mtap45 mtap46 mtap47 mtap48 mtap49 mtap50 mtap51 mtap52 mtap53 mtap54 mtap55 mtap56 mtap57 mtap58 mtap59 mtap60 mtap61 mtap62 mtap63 bgr_fb

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Tighten the tolerances
* A step of G is 0.12%, so the default reltol would blur the smallest step figure.
option reltol=1e-7 vntol=1e-12 abstol=1e-16

* Solve the string
op
echo "operating point solved"
let fb_ua = -i(vout)*1e6

* Collect G(m) over the codes
let gain = vector(64)
let index = 0
while index lt 64
  let gain[index] = v(vrefb)/v(mtap$&index)
  let index = index + 1
end
echo "read 64 taps"

* Write the ratios for the error-budget model
* The ratios move to a plot of their own whose scale is the code, so wrdata writes one
* line a code (code, G) instead of one line against the operating point's scale.
set point = $curplot
setplot new
let code = vector(64)
let gain = {$point}.gain
setscale code
wrdata fb_ratios.dat gain
setplot $point
echo "wrote fb_ratios.dat"

* Summarise the span and the steps
let steps = 100*(gain[1,63]/gain[0,62] - 1)
let g32 = gain[32]
let g_min = vecmin(gain)
let g_max = vecmax(gain)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
echo fb_ua = $&fb_ua
echo g32 = $&g32
echo g_min = $&g_min
echo g_max = $&g_max
echo step_min_pct = $&step_min_pct
echo step_max_pct = $&step_max_pct
.endc

.end
