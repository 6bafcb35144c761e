Abecurve trim pins left open at power-up

* supply through its source resistance, one feed for each copy
Vsupply supply 0 pwl(0 0 10u {vdd})
Ropen supply vdd_open 10
Rdriven supply vdd_driven 10

* copy with its ten pins left open
.include cells/abecurve.spice
Xopen vdd_open 0 vref_open open0 open1 open2 open3 vrefb_open mopen0 mopen1 mopen2 mopen3 mopen4 mopen5 abecurve
Copen vref_open 0 5p
Copenb vrefb_open 0 50p

* copy driven at code 8 and magnitude code 32 through the pin resistance
Rmtrim5 supply mtrim5 1k
Rmtrim4 mtrim4 0 1k
Rmtrim3 mtrim3 0 1k
Rmtrim2 mtrim2 0 1k
Rmtrim1 mtrim1 0 1k
Rmtrim0 mtrim0 0 1k
Vtrim3 drive3 0 pwl(0 0 10u {vdd})
Rtrim3 drive3 trim3 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k
Xdriven vdd_driven 0 vref_driven trim0 trim1 trim2 trim3 vrefb_driven mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cdriven vref_driven 0 5p
Cdrivenb vrefb_driven 0 50p

.control
set num_threads=1
save v(vref_open) v(vref_driven) v(open3) v(open0)

* power up both copies from zero and compare them at the end
* A DC point of the two copies together can land at ss, -40 C on a low state near 0.91 V, so the figure is taken after a power-up as in the op bench.
tran 0.2u 300u
meas tran open_end find v(vref_open) at=299u
meas tran driven_end find v(vref_driven) at=299u
meas tran pin3_end find v(open3) at=299u
meas tran pin0_end find v(open0) at=299u
let open_dv_mv = 1000*abs(open_end - driven_end)
let vref_open_v = open_end
let vref_driven_v = driven_end
let pin3_v = pin3_end
let pin0_v = pin0_end
echo "pin levels: trim3 $&pin3_v V, trim0 $&pin0_v V"
echo "vref_open_v = $&vref_open_v"
echo "vref_driven_v = $&vref_driven_v"
echo "open_dv_mv = $&open_dv_mv"
.endc
.end
