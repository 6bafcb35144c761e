Abecurve operating point of the drawn top cell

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

.include cells/bgr_ref.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 bgr_ref
Cload vref 0 5p

.control
set num_threads=1
save v(vref) i(vsupply)

* power up from zero and take the figures at the end
tran 0.2u 300u
meas tran vref_end find v(vref) at=299u
meas tran iq_a avg i(vsupply) from=280u to=299u
let vref_v = vref_end
let iq_ua = -iq_a*1e6
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
.endc
.end
