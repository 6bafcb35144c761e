Abecurve output noise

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
set wr_vecnames
set wr_singlescale

* output noise density, 100 Hz to 10 kHz, with each device's share
op
noise v(vref) vsupply dec 10 100 10k 1
setplot noise1
let vn_1k_nv = 1e9*onoise_spectrum[10]
echo "vn_1k_nv = $&vn_1k_nv"
wrdata noise.dat all

* the same at vrefb, whose noise is vref's times the gain plus the buffer's own
noise v(vrefb) vsupply dec 10 100 10k 1
setplot noise3
let vrefb_vn_1k_nv = 1e9*onoise_spectrum[10]
echo "vrefb_vn_1k_nv = $&vrefb_vn_1k_nv"
.endc
.end
