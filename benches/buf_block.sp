Abecurve buffer block test over temperature

* supply through its source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10

* ideal reference input
Vref vref 0 dc 1.24

* Stand-in for pg: the core's mirror unit as a diode, fed with 2 uA at 300.15 K rising as T
XMPt pgt pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
XMPb pg pg pgt vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
Bptat pg 0 i = 2u*(temper + 273.15)/300.15

* bgr_buf has no device on pcas, so the stand-in is a plain level
Rpcas vdd pcas 1Meg

* buffer
Xbuf vdd 0 pg pcas vref fb vrefb bgr_buf

* Stand-in for bgr_fb and bgr_mtrim: 1.25 MOhm with G = 1.2066 (code 32), then the tap
* and switch resistance and the switch tree's capacitance on fb
Rupper vrefb tap 214.03k
Rlower tap 0 1035.97k
Rswitch tap fb 300k
Cswitch fb 0 0.1p
Cvrefb vrefb 0 50p

* the run's temperature
Btempsense tempsense 0 v = temper

* Under the kit's HSPICE compatibility mode ngspice solves every point of a dc sweep from
* scratch unless the circuit holds an event-driven instance. This bridge on ground draws no
* current and makes each point start from the one before it.
atick [0] [tick] tick_bridge
.model tick_bridge adc_bridge

* Tighten reltol so that a point's offset does not depend on the path that reached it.
.option reltol=1e-5 itl1=500 itl2=500

.control
set num_threads=1
* a point that fails every stepping method stops the sweep, not a 10 us transient
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save v(vrefb) v(vref) v(tempsense)

* read the offset at 27 C
option temp=27
op
let vos_27_mv = 1000*(v(vrefb)/1.2066 - v(vref))
echo "vos_27_mv = $&vos_27_mv"

* sweep -40 to 125 C in 5 C steps
option temp=-40
op
dc temp -40 125 5
let points = length(v(vrefb))
if points < 34
  echo "Error: the temperature sweep stopped after $&points of 34 points"
end
let vos = v(vrefb)/1.2066 - v(vref)
let temperature = v(tempsense)
wrdata buf_vos.dat temperature vos
let vos_span_mv = 1000*(vecmax(vos) - vecmin(vos))
echo "vos_span_mv = $&vos_span_mv"
.endc
.end
