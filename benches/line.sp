Abecurve line regulation

* supply and trim pins through their source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Vtrim3 drive3 0 dc 3.0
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
save v(vref)

* sweep the supply over its range at mid code
dc vsupply 3.0 3.6 0.05
let dvref_mv = 1000*(vecmax(v(vref)) - vecmin(v(vref)))
echo "dvref_mv = $&dvref_mv"
set wr_vecnames
set wr_singlescale
wrdata line.dat v(vref)
.endc
.end
