Abecurve vref with and without the buffered output

* supply through its source resistance, one feed for each copy
Vsupply supply 0 pwl(0 0 10u {vdd})
Rproduct supply vdd_product 10
Rreference supply vdd_reference 10

* trim pins at code 8 through their source resistance, one set for each copy
Rtrim3 supply trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rrtrim3 supply rtrim3 1k
Rrtrim2 rtrim2 0 1k
Rrtrim1 rtrim1 0 1k
Rrtrim0 rtrim0 0 1k

* magnitude pins at code 32 through their source resistance
Rmtrim5 supply mtrim5 1k
Rmtrim4 mtrim4 0 1k
Rmtrim3 mtrim3 0 1k
Rmtrim2 mtrim2 0 1k
Rmtrim1 mtrim1 0 1k
Rmtrim0 mtrim0 0 1k

* the product, and the reference alone as the tc and line benches simulate it
.include cells/abecurve.spice
.include cells/bgr_ref.spice
Xproduct vdd_product 0 vref_product trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cproduct vref_product 0 5p
Cloadb vrefb 0 50p
Xreference vdd_reference 0 vref_reference rtrim0 rtrim1 rtrim2 rtrim3 bgr_ref
Creference vref_reference 0 5p

.control
set num_threads=1
save v(vref_product) v(vref_reference)

* power up both copies from zero and compare them at the end
tran 0.2u 300u
let last = length(time) - 1
let vref_product_v = v(vref_product)[last]
let vref_reference_v = v(vref_reference)[last]
let vref_buffer_shift_mv = 1000*abs(vref_product_v - vref_reference_v)
echo "vref_product_v = $&vref_product_v"
echo "vref_reference_v = $&vref_reference_v"
echo "vref_buffer_shift_mv = $&vref_buffer_shift_mv"
.endc
.end
