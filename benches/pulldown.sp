Abecurve start-up pull-down strength

* supply and trim pins through their source resistance
Vsupply supply 0 dc {vdd}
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

* extra pull-up on the injector gate, set to three bleeders below
Iextra vdd xdut.xstartup.s dc 0

.control
set num_threads=1

* read the bleeder in the running reference
op
let bleeder = abs(@m.xdut.xstartup.xmblp.msky130_fd_pr__pfet_g5v0d10v5[id])
set extra = "$&bleeder"
let bleeder_ua = 1e6*bleeder
echo "bleeder_ua = $&bleeder_ua"

* the series pull-downs must hold the gate low against four bleeders in all
alter iextra dc = 3*$extra
op
let sgate4_mv = 1000*v(xdut.xstartup.s)
let vref4_v = v(vref)
echo "sgate4_mv = $&sgate4_mv"
echo "vref4_v = $&vref4_v"
.endc
.end
