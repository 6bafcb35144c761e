Abecurve trim pins driven with the supply off

* supply held at ground through its source resistance
Vsupply supply 0 dc 0
Rsupply supply vdd 10

* all ten pins driven high through 1 kOhm each
Vpins drive 0 pwl(0 0 1u 1.8 30u 1.8 31u 3.6)
Rtrim0 drive trim0 1k
Rtrim1 drive trim1 1k
Rtrim2 drive trim2 1k
Rtrim3 drive trim3 1k
Rmtrim0 drive mtrim0 1k
Rmtrim1 drive mtrim1 1k
Rmtrim2 drive mtrim2 1k
Rmtrim3 drive mtrim3 1k
Rmtrim4 drive mtrim4 1k
Rmtrim5 drive mtrim5 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

.control
set num_threads=1
save v(vdd) v(trim3) i(vpins) i(vsupply)

* drive the pins to 1.8 V, then to 3.6 V
tran 0.1u 60u
meas tran pins_1v8_a avg i(vpins) from=25u to=29u
meas tran pins_3v6_a avg i(vpins) from=55u to=59u
meas tran vdd_3v6 find v(vdd) at=59u
let pin_unpowered_ua = -pins_1v8_a*1e6
let pin_unpowered_3v6_ua = -pins_3v6_a*1e6
let vdd_mv = vdd_3v6*1e3
echo "vdd at 3.6 V pins: $&vdd_mv mV"
echo "pin_unpowered_3v6_ua = $&pin_unpowered_3v6_ua"
echo "pin_unpowered_ua = $&pin_unpowered_ua"
.endc
.end
