Abecurve line regulation

* supply and trim pins through their source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Vtrim3 drive3 0 dc 3.0
Rtrim3 drive3 trim3 1k
Vtrim2 drive2 0 dc 0
Rtrim2 drive2 trim2 1k
Vtrim1 drive1 0 dc 0
Rtrim1 drive1 trim1 1k
Vtrim0 drive0 0 dc 0
Rtrim0 drive0 trim0 1k

* The reference without its buffered output: the buffer loads vref with one gate, which
* moves it by microvolts (row vref_buffer_shift), and its string and selector double the
* sweep's time. Bench vrefb_tc sweeps the whole product at code 8.
.include cells/bgr_ref.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 bgr_ref
Cload vref 0 5p

* Under the kit's HSPICE compatibility mode ngspice solves every point of a dc sweep from
* scratch unless the circuit holds an event-driven instance. This bridge on ground draws
* no current and makes each point start from the one before it.
atick [0] [tick] tick_bridge
.model tick_bridge adc_bridge

* a point's vref independent of the path that reached it, within a microvolt
.option reltol=1e-5 itl1=500 itl2=500

.control
set num_threads=1
* a point that fails every stepping method stops the sweep, not a 10 us transient
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save v(vref)

* sweep the supply over its range at mid code
dc vsupply 3.0 3.6 0.05
let points = length(v(vref))
if points < 13
  echo "Error: the supply sweep stopped after $&points of 13 points"
end
wrdata line.dat v(vref)
.endc
.end
