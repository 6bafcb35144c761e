Abecurve vrefb temperature coefficient at one TC and magnitude code

.param tccode=8 mcode=32

* pin levels of the two codes
.param tbit0={tccode - 2*floor(tccode/2)} tbit1={floor(tccode/2) - 2*floor(tccode/4)}
.param tbit2={floor(tccode/4) - 2*floor(tccode/8)} tbit3={floor(tccode/8)}
.param mbit0={mcode - 2*floor(mcode/2)} mbit1={floor(mcode/2) - 2*floor(mcode/4)}
.param mbit2={floor(mcode/4) - 2*floor(mcode/8)} mbit3={floor(mcode/8) - 2*floor(mcode/16)}
.param mbit4={floor(mcode/16) - 2*floor(mcode/32)} mbit5={floor(mcode/32)}

* supply and pins through their source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Vtrim0 tdrive0 0 dc {vdd*tbit0}
Rtrim0 tdrive0 trim0 1k
Vtrim1 tdrive1 0 dc {vdd*tbit1}
Rtrim1 tdrive1 trim1 1k
Vtrim2 tdrive2 0 dc {vdd*tbit2}
Rtrim2 tdrive2 trim2 1k
Vtrim3 tdrive3 0 dc {vdd*tbit3}
Rtrim3 tdrive3 trim3 1k
Vmtrim0 mdrive0 0 dc {vdd*mbit0}
Rmtrim0 mdrive0 mtrim0 1k
Vmtrim1 mdrive1 0 dc {vdd*mbit1}
Rmtrim1 mdrive1 mtrim1 1k
Vmtrim2 mdrive2 0 dc {vdd*mbit2}
Rmtrim2 mdrive2 mtrim2 1k
Vmtrim3 mdrive3 0 dc {vdd*mbit3}
Rmtrim3 mdrive3 mtrim3 1k
Vmtrim4 mdrive4 0 dc {vdd*mbit4}
Rmtrim4 mdrive4 mtrim4 1k
Vmtrim5 mdrive5 0 dc {vdd*mbit5}
Rmtrim5 mdrive5 mtrim5 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

* the run's temperature, read by the sweep plan below
Btempsense tempsense 0 v = temper

* The bridge, reltol and iteration limits are those of the tc bench: each point starts from
* the one before it, and a point that fails every stepping method stops the sweep.
atick [0] [tick] tick_bridge
.model tick_bridge adc_bridge
.option reltol=1e-5 itl1=500 itl2=500

.control
set num_threads=1
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save v(vref) v(vrefb) v(tempsense)

* start on the 5 C grid at the run's own temperature
op
let start = 5*floor(v(tempsense)/5)
let hot_points = (125 - start)/5 + 1
let cold_points = (start + 40)/5 + 1
set start = "$&start"
set hot_points = "$&hot_points"
set cold_points = "$&cold_points"

* sweep up to 125 C, then down to -40 C from the same start
dc temp $start 125 5
let points = length(v(vref))
if points < $hot_points
  echo "Error: the temperature sweep up from $start C stopped after $&points of $hot_points points"
end
wrdata vrefb_tc.dat v(vref) v(vrefb)
op
dc temp $start -40 -5
let points = length(v(vref))
if points < $cold_points
  echo "Error: the temperature sweep down from $start C stopped after $&points of $cold_points points"
end
wrdata vrefb_tc_cold.dat v(vref) v(vrefb)
.endc
.end
