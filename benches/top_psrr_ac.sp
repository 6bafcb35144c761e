Abecurve supply rejection of the drawn reference over frequency

* supply through its source resistance; trim3 strapped high to the supply pin, so it
* carries the ripple as a pin tied to the rail does on the chip
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Rtrim3 vdd trim3 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k

.include cells/bgr_ref.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 bgr_ref
Cload vref 0 5p

.control
set num_threads=1
save v(vref)

* gain from the supply source to vref, 1 Hz to 10 MHz
op
ac dec 20 1 10meg
let gain_db = db(v(vref))
meas ac psrr_10k_db find gain_db at=10k
meas ac psrr_100k_db find gain_db at=100k
meas ac psrr_peak_db max gain_db
set wr_vecnames
set wr_singlescale
wrdata psrr_ac.dat v(vref)
.endc
.end
