Abecurve start-up from a supply ramp

.param ramp=1u

* supply ramp and tied trim pins through their source resistance
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdd 10
Vtrim3 drive3 0 pwl(0 0 {ramp} {vdd})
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
set wr_vecnames
set wr_singlescale
save v(vref) v(vrefb) v(supply)

* run long past the ramp so the final value is settled
tran 0.1u 400u 0 0.2u
let vsrc = v(supply)
wrdata startup.dat vsrc v(vref) v(vrefb)
.endc
.end
