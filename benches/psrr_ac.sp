Abecurve supply rejection over frequency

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

* magnitude pins at code 32, mtrim5 strapped to the supply pin as trim3 is
Rmtrim5 vdd mtrim5 1k
Rmtrim4 mtrim4 0 1k
Rmtrim3 mtrim3 0 1k
Rmtrim2 mtrim2 0 1k
Rmtrim1 mtrim1 0 1k
Rmtrim0 mtrim0 0 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

.control
set num_threads=1
save v(vref) v(vrefb)

* gain from the supply source to vref and vrefb, 1 Hz to 10 MHz
op
ac dec 20 1 10meg
let gain_db = db(v(vref))
meas ac psrr_10k_db find gain_db at=10k
meas ac psrr_100k_db find gain_db at=100k
meas ac psrr_peak_db max gain_db
let gain_b_db = db(v(vrefb))
meas ac vrefb_psrr_10k_db find gain_b_db at=10k
meas ac vrefb_psrr_100k_db find gain_b_db at=100k
meas ac vrefb_psrr_peak_db max gain_b_db
set wr_vecnames
set wr_singlescale
wrdata psrr_ac.dat v(vref) v(vrefb)
.endc
.end
