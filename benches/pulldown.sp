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

* extra pull-up on each injector gate, set to three of its bleeders below
Iextra vdd xdut.pup dc 0
Iextrac vdd xdut.xstartup.sc dc 0

.control
set num_threads=1

* read the bleeders in the running reference
op
let bleeder = abs(@m.xdut.xstartup.xmblp.msky130_fd_pr__pfet_g5v0d10v5[id])
let bleederc = abs(@m.xdut.xstartup.xmblc.msky130_fd_pr__pfet_g5v0d10v5[id])
set extra = "$&bleeder"
set extrac = "$&bleederc"
let bleeder_ua = 1e6*bleeder
echo "bleeder_ua = $&bleeder_ua"

* each pull-down must hold its gate low against four bleeders in all
alter iextra dc = 3*$extra
alter iextrac dc = 3*$extrac
op
let sgate4_mv = 1000*max(v(xdut.pup), v(xdut.xstartup.sc))
let vref4_v = v(vref)
echo "sgate4_mv = $&sgate4_mv"
echo "vref4_v = $&vref4_v"
.endc
.end
