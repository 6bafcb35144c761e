Abecurve supply rejection at DC

* supply and trim pins through their source resistance
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 10
Vtrim3 drive3 0 dc {vdd}
Rtrim3 drive3 trim3 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k

* magnitude pins at code 32 through their source resistance
Rmtrim5 supply mtrim5 1k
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

* small-signal gain from the supply source to vref and vrefb, read at 1 Hz
op
ac dec 10 1 10meg
let psrr_db = db(v(vref)[0])
let vrefb_psrr_dc_db = db(v(vrefb)[0])
echo "psrr_db = $&psrr_db"
echo "vrefb_psrr_dc_db = $&vrefb_psrr_dc_db"
set wr_vecnames
set wr_singlescale
wrdata psrr.dat v(vref) v(vrefb)
.endc
.end
