Abecurve operating point after power-up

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
Cloadb vrefb 0 50p

.control
set num_threads=1
save v(vref) i(vsupply) v(xdut.pup) v(xdut.xstartup.sc) @m.xdut.xstartup.xmip.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xstartup.xmic.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xstartup.xmib.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xstartup.xmia.msky130_fd_pr__pfet_g5v0d10v5[id]

* power up from zero and take the figures at the end
tran 0.2u 200u
meas tran vref_end find v(vref) at=199u
meas tran iq_a avg i(vsupply) from=180u to=199u
meas tran sgate_v find v(xdut.pup) at=199u
meas tran scgate_v find v(xdut.xstartup.sc) at=199u
meas tran injp_a find @m.xdut.xstartup.xmip.msky130_fd_pr__nfet_g5v0d10v5[id] at=199u
meas tran injc_a find @m.xdut.xstartup.xmic.msky130_fd_pr__nfet_g5v0d10v5[id] at=199u
meas tran injb_a find @m.xdut.xstartup.xmib.msky130_fd_pr__nfet_g5v0d10v5[id] at=199u
meas tran inja_a find @m.xdut.xstartup.xmia.msky130_fd_pr__pfet_g5v0d10v5[id] at=199u

let vref_v = vref_end
let vref_mv = vref_end*1000
let iq_ua = -iq_a*1e6
let inj_na = 1e9*max(max(abs(injp_a), abs(injc_a)), max(abs(injb_a), abs(inja_a)))
let sgate_mv = 1000*max(sgate_v, scgate_v)
echo "vref_v = $&vref_v"
echo "vref_mv = $&vref_mv"
echo "iq_ua = $&iq_ua"
echo "inj_na = $&inj_na"
echo "sgate_mv = $&sgate_mv"
.endc
.end
