Abecurve temperature coefficient at every trim code

* supply and trim pins through their source resistance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Vtrim3 drive3 0 dc 0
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

* The switch-tree nodes off the selected path are held only by leakage, so without a
* shunt every point of a temperature sweep falls back to gmin stepping and the extracted
* run takes many minutes; 1 TOhm moves vref by well under a microvolt. KLU solves the
* extracted arrays about twice as fast.
.option rshunt=1e12 klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) v(supply)

* read the logic high level
op
let high = v(supply)
setplot const
let level = op1.high
destroy op1

* sweep temperature at each code
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let bits = $code
  let bit0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit2 = bits - 2*floor(bits/2)
  let bit3 = floor(bits/2)
  let level0 = level*bit0
  let level1 = level*bit1
  let level2 = level*bit2
  let level3 = level*bit3
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  op
  dc temp -40 125 5
  wrdata tc_{$code}.dat v(vref)
  destroy all
  setplot const
end
.endc
.end
