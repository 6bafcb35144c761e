Abecurve output impedance at 1 kHz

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

* unit AC current into vref
Iprobe 0 vref dc 0 ac 1

.control
set num_threads=1

* read the logic high level
op
let supply_level = v(supply)
set first = $curplot
setplot const
let high = {$first}.supply_level
destroy {$first}

* inject at codes 0, 8 and 15
foreach code 0 8 15
  let bits = $code
  let bit0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit2 = bits - 2*floor(bits/2)
  let bit3 = floor(bits/2)
  let level0 = high*bit0
  let level1 = high*bit1
  let level2 = high*bit2
  let level3 = high*bit3
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  op
  let vref_mv = 1000*v(vref)
  echo "code $code: vref $&vref_mv mV"
  destroy $curplot
  setplot const
  ac lin 1 1k 1k
  let zout_kohm = abs(v(vref))/1000
  echo zout_code{$code}_kohm = $&zout_kohm
  destroy $curplot
  setplot const
end
.endc
.end
