Abecurve supply current with the trim pins strapped

* supply through its source resistance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10

* each pin strapped to the supply or to ground through 1 kOhm, the other strap open
Rhigh0 supply trim0 1T
Rlow0 trim0 0 1k
Rhigh1 supply trim1 1T
Rlow1 trim1 0 1k
Rhigh2 supply trim2 1T
Rlow2 trim2 0 1k
Rhigh3 supply trim3 1T
Rlow3 trim3 0 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 abecurve
Cload vref 0 5p

.control
set num_threads=1
save v(vref) i(vsupply)
let iq_pattern = vector(16)
let vref_pattern = vector(16)

* power up from zero at each of the sixteen patterns
* Every strap current comes from vsupply, so its current is the whole supply current.
let pattern = 0
while pattern lt 16
  let bits = pattern
  let index = 0
  while index lt 4
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let high = 1k + (1 - bit)*1T
    let low = 1k + bit*1T
    alter rhigh$&index = $&high
    alter rlow$&index = $&low
    let index = index + 1
  end
  tran 0.2u 200u
  meas tran supply_a avg i(vsupply) from=180u to=199u
  meas tran vref_end find v(vref) at=199u
  let iq_pattern[pattern] = -supply_a*1e6
  let vref_pattern[pattern] = vref_end
  let iq_now = iq_pattern[pattern]
  echo "pins $&pattern: supply $&iq_now uA, vref $&vref_end V"
  destroy $curplot
  let pattern = pattern + 1
end

* report the worst pattern
let iq_pins_ua = vecmax(iq_pattern)
let iq_least_ua = vecmin(iq_pattern)
let vref_least_v = vecmin(vref_pattern)
echo "iq_least_ua = $&iq_least_ua"
echo "vref_least_v = $&vref_least_v"
echo "iq_pins_ua = $&iq_pins_ua"
.endc
.end
