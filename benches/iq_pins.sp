Abecurve supply current at the worst pattern of the ten pins

* supply through its source resistance, and a 1.8 V source for highs below the rail
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vmid mid 0 pwl(0 0 10u 1.8)

* Each pin (trim0 to trim3, then mtrim0 to mtrim5) has three 1 kOhm straps, to the
* supply, to 1.8 V and to ground, and the two it does not use are opened to 1 TOhm.
* A pin strapped to the supply draws its current through vsupply, so i(vsupply) is
* the whole current from the rail.
Rrail0 supply trim0 1T
Rmid0 mid trim0 1T
Rlow0 trim0 0 1k
Rrail1 supply trim1 1T
Rmid1 mid trim1 1T
Rlow1 trim1 0 1k
Rrail2 supply trim2 1T
Rmid2 mid trim2 1T
Rlow2 trim2 0 1k
Rrail3 supply trim3 1T
Rmid3 mid trim3 1T
Rlow3 trim3 0 1k
Rrail4 supply mtrim0 1T
Rmid4 mid mtrim0 1T
Rlow4 mtrim0 0 1k
Rrail5 supply mtrim1 1T
Rmid5 mid mtrim1 1T
Rlow5 mtrim1 0 1k
Rrail6 supply mtrim2 1T
Rmid6 mid mtrim2 1T
Rlow6 mtrim2 0 1k
Rrail7 supply mtrim3 1T
Rmid7 mid mtrim3 1T
Rlow7 mtrim3 0 1k
Rrail8 supply mtrim4 1T
Rmid8 mid mtrim4 1T
Rlow8 mtrim4 0 1k
Rrail9 supply mtrim5 1T
Rmid9 mid mtrim5 1T
Rlow9 mtrim5 0 1k

.include cells/abecurve.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 vrefb mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 abecurve
Cload vref 0 5p
Cloadb vrefb 0 50p

.control
set num_threads=1
save i(vsupply)

* Patterns: every pin low; each pin alone at 1.8 V and at the rail; every pin at
* 1.8 V; every pin at the rail; and last every pin at the level that drew the most
* on its own. The pin stages share nothing but the supply, so the last pattern is
* the worst of the 3^10.
let runs = 2*10 + 4
let iq_run = vector(runs)
let levels = vector(10)
let worst_levels = 0*vector(10)
let worst_extra = 0*vector(10)
let run = 0
while run lt runs
  let levels = 0*levels
  if run ge 1
    if run le 20
      let pin = floor((run - 1)/2)
      let levels[pin] = 1 + (run - 1) - 2*pin
    end
  end
  if run eq 21
    let levels = 0*levels + 1
  end
  if run eq 22
    let levels = 0*levels + 2
  end
  if run eq 23
    let levels = worst_levels
  end

  * open the unused straps of each pin
  let index = 0
  while index lt 10
    let level = levels[index]
    let rail = 1k + (level ne 2)*1T
    let middle = 1k + (level ne 1)*1T
    let low = 1k + (level ne 0)*1T
    alter rrail$&index = $&rail
    alter rmid$&index = $&middle
    alter rlow$&index = $&low
    let index = index + 1
  end

  * power up from zero and average the supply current at the end
  tran 0.2u 200u
  let supply_a = 1
  meas tran supply_a avg i(vsupply) from=180u to=199u
  if supply_a gt 0
    echo "Error: pattern $&run: the supply current measurement failed"
  end
  let iq_run[run] = -supply_a*1e6
  let iq_now = iq_run[run]
  echo "pattern $&run (levels $&levels): supply $&iq_now uA"

  * keep each pin's level that drew the most on its own
  if run ge 1
    if run le 20
      let extra = iq_run[run] - iq_run[0]
      if extra gt worst_extra[pin]
        let worst_extra[pin] = extra
        let worst_levels[pin] = levels[pin]
      end
    end
  end
  destroy $curplot
  let run = run + 1
end

* report the worst pattern
let iq_pins_ua = vecmax(iq_run)
let iq_low_ua = iq_run[0]
let iq_worst_pattern_ua = iq_run[23]
echo "iq_low_ua = $&iq_low_ua"
echo "iq_worst_pattern_ua = $&iq_worst_pattern_ua"
echo "iq_pins_ua = $&iq_pins_ua"
.endc
.end
