Abecurve temperature coefficient at every trim code

* supply and trim pins through their source resistance, at code 8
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

* The reference without its buffered output: the buffer loads vref with one gate, which
* moves it by microvolts (row vref_buffer_shift), and its string and selector double the
* sweep's time. Bench vrefb_tc sweeps the whole product at code 8.
.include cells/bgr_ref.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 bgr_ref
Cload vref 0 5p

* the run's temperature, read by the sweep plan below
Btempsense tempsense 0 v = temper

* Under the kit's HSPICE compatibility mode ngspice solves every point of a dc sweep from
* scratch, through gmin stepping, unless the circuit holds an event-driven instance. This
* bridge on ground draws no current and makes each point start from the one before it.
atick [0] [tick] tick_bridge
.model tick_bridge adc_bridge

* At the default reltol of 1e-3 a point's vref depends on the path that reached it by up
* to 0.1 mV; at 1e-5 a point solved from its neighbour and one solved from scratch agree
* within a microvolt. Newton from the neighbour can take over 100 iterations at fs, -40 C,
* so the limits are raised before a point falls back to a solution from scratch.
.option reltol=1e-5 itl1=500 itl2=500

.control
set num_threads=1
* a point that fails every stepping method stops the sweep, not a 10 us transient
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save v(vref) v(tempsense) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)

* start on the 5 C grid at the corner's own temperature
op
let start = 5*floor(v(tempsense)/5)
let hot_points = (125 - start)/5 + 1
let cold_points = (start + 40)/5 + 1
set start = "$&start"
set hot_points = "$&hot_points"
set cold_points = "$&cold_points"

* sweep up to 125 C in 5 C steps, every code from its tap
* The tree carries only leakage, so every other code's Vref is its tap's voltage.
dc temp $start 125 5
let points = length(v(vref))
if points < $hot_points
  echo "Error: the temperature sweep up from $start C stopped after $&points of $hot_points points"
end
wrdata tc_00.dat v(xdut.tap0)
wrdata tc_01.dat v(xdut.tap1)
wrdata tc_02.dat v(xdut.tap2)
wrdata tc_03.dat v(xdut.tap3)
wrdata tc_04.dat v(xdut.tap4)
wrdata tc_05.dat v(xdut.tap5)
wrdata tc_06.dat v(xdut.tap6)
wrdata tc_07.dat v(xdut.tap7)
wrdata tc_08.dat v(vref)
wrdata tc_09.dat v(xdut.tap9)
wrdata tc_10.dat v(xdut.tap10)
wrdata tc_11.dat v(xdut.tap11)
wrdata tc_12.dat v(xdut.tap12)
wrdata tc_13.dat v(xdut.tap13)
wrdata tc_14.dat v(xdut.tap14)
wrdata tc_15.dat v(xdut.tap15)
let tree_hot_uv = 1e6*vecmax(abs(v(vref) - v(xdut.tap8)))
echo "tree_error_hot_uv = $&tree_hot_uv"

* sweep down to -40 C from the same start
op
dc temp $start -40 -5
let points = length(v(vref))
if points < $cold_points
  echo "Error: the temperature sweep down from $start C stopped after $&points of $cold_points points"
end
wrdata tc_00_cold.dat v(xdut.tap0)
wrdata tc_01_cold.dat v(xdut.tap1)
wrdata tc_02_cold.dat v(xdut.tap2)
wrdata tc_03_cold.dat v(xdut.tap3)
wrdata tc_04_cold.dat v(xdut.tap4)
wrdata tc_05_cold.dat v(xdut.tap5)
wrdata tc_06_cold.dat v(xdut.tap6)
wrdata tc_07_cold.dat v(xdut.tap7)
wrdata tc_08_cold.dat v(vref)
wrdata tc_09_cold.dat v(xdut.tap9)
wrdata tc_10_cold.dat v(xdut.tap10)
wrdata tc_11_cold.dat v(xdut.tap11)
wrdata tc_12_cold.dat v(xdut.tap12)
wrdata tc_13_cold.dat v(xdut.tap13)
wrdata tc_14_cold.dat v(xdut.tap14)
wrdata tc_15_cold.dat v(xdut.tap15)
let tree_cold_uv = 1e6*vecmax(abs(v(vref) - v(xdut.tap8)))
echo "tree_error_cold_uv = $&tree_cold_uv"
.endc
.end
