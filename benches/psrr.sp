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

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 abecurve
Cload vref 0 5p

.control
set num_threads=1
save v(vref)

* small-signal gain from the supply source to vref, read at 1 Hz
op
ac dec 10 1 10meg
let psrr_db = db(v(vref)[0])
echo "psrr_db = $&psrr_db"
set wr_vecnames
set wr_singlescale
wrdata psrr.dat v(vref)
.endc
.end
