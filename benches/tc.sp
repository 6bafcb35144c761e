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

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 abecurve
Cload vref 0 5p

* the run's temperature, read by the sweep plan below
Btempsense tempsense 0 v = temper

* The switch-tree nodes off the selected path are held only by leakage, so without a
* shunt the points of a temperature sweep fall back to gmin stepping; 1 TOhm moves vref
* by well under a microvolt. The raised iteration limits keep a point whose Newton steps
* run long from falling back to a transient operating point, which stops partway through
* start-up. KLU solves the extracted arrays about twice as fast.
.option rshunt=1e12 klu itl1=500 itl2=500

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) v(tempsense) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)

* sweep temperature at code 8 away from the corner's own temperature
* The tree carries only leakage, so every other code's Vref is its tap's voltage, and one
* sweep reads all sixteen. Each sweep starts from the operating point at the corner's
* temperature and moves in 5 C steps, because a point reached by a large jump can land in
* the start-up's low-current state.
op
let corner_temp = v(tempsense)
if corner_temp < 0
  dc temp -40 125 5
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
  let tree_uv = 1e6*vecmax(abs(v(vref) - v(xdut.tap8)))
  echo "tree_error_uv = $&tree_uv"
else
  if corner_temp > 100
    dc temp 125 -40 -5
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
    let tree_uv = 1e6*vecmax(abs(v(vref) - v(xdut.tap8)))
    echo "tree_error_uv = $&tree_uv"
  else
    dc temp 25 125 5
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
    op
    dc temp 25 -40 -5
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
  end
end
.endc
.end
