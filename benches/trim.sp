Abecurve trim steps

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
let vrefs = vector(16)
let code = vector(16)
destroy op1

* step through the sixteen codes
let index = 0
while index lt 16
  let bits = index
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
  let const.vrefs[const.index] = v(vref)
  destroy op1
  setplot const
  let index = index + 1
end

* write code and vref as one table
setplot new
let code = const.code
let vref = const.vrefs
let index = 0
while index lt 16
  let code[index] = index
  let index = index + 1
end
setscale code
wrdata trim.dat vref
.endc
.end
