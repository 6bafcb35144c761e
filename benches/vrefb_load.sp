Abecurve vrefb load step

.param loaded=1 cload=50p

* supply and trim pins through their source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vtrim3 drive3 0 pwl(0 0 10u {vdd})
Rtrim3 drive3 trim3 1k
Vtrim2 drive2 0 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 0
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
Cloadb vrefb 0 {cload}

* 1 uA sourced from 300 us
Iload vrefb 0 pwl(0 0 300u 0 301u {1u*loaded})

.control
set num_threads=1
save v(vrefb)

* The same power-up with and without the step, compared at the same instant, so the
* reference's own slow settling after power-up cancels.
tran 0.5u 500u
let last = length(time) - 1
let loaded_v = v(vrefb)[last]
meas tran loaded_pp pp v(vrefb) from=400u to=500u
let vrefb_ripple_mv = 1000*loaded_pp
echo "vrefb_ripple_mv = $&vrefb_ripple_mv"
alterparam loaded=0
reset
tran 0.5u 500u
let last = length(time) - 1
let unloaded_v = v(vrefb)[last]
let dvrefb_mv = 1000*abs(tran1.loaded_v - unloaded_v)
echo "vrefb_unloaded_v = $&unloaded_v"
echo "dvrefb_mv = $&dvrefb_mv"
.endc
.end
