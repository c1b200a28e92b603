* the search runs inside one transient
* The bench sources stand for the trim register's outputs: each code change waits for the fall of
* rst early in the sample phase, where the register loads its pins, and each reading is the output
* of the amplify phase that follows.

* a register output's edge on each pin, 1 kOhm and 100 fF, about 0.2 ns from 10 to 90%
cedge0 trim0 0 100f
cedge1 trim1 0 100f
cedge2 trim2 0 100f
cedge3 trim3 0 100f
cedge4 trim4 0 100f

* trap integration put 50 uV of ringing on the inputs at 5 ns steps; gear holds 3 uV at 50 ns
* The floating input island keeps its charge only to chgtol: at the default 10 fC about one sample
* in ten read one zero input up to 0.43 mV off the others. At 1e-17 the readings lie within about
* 10 uV, most of it the array's own load on the sensor, about 0.3 uV a code.
.option method=gear chgtol=1e-17
.csparam half_supply={vdd/2}
.csparam span_readings={span_readings}
.save v(inp) v(inn) v(outp) v(outn) v(vdd) v(rst) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.control
let period = 4u
* at 1.8 V from 0 to 70 C the output at cycle 2 is within 3 uV of its settled value
let first = 2
let weights = vector(4)
let weights[0] = 8
let weights[1] = 4
let weights[2] = 2
let weights[3] = 1
* codes read after the search: the carry at mid-scale and the ends of the span, or with one
* reading code 0 alone, the one code that the search can end on without reading it
let spans = vector(4)
let spans[0] = 15
let spans[1] = 17
let spans[2] = 0
let spans[3] = 31
if span_readings = 1
  let spans[0] = 0
end
let last = first + 5 + span_readings
let stop = (last + 1)*period
let labels = 16 + 0*vector(last + 1)
let loads = vector(last + 1)

* The register loads at the fall of rst, the same time into every cycle at one corner; each code
* change follows that fall, as read in cycle 3, by 50 ns. A change at the fall itself left up to
* 1.2 mV on the floating inputs at 50 ns steps; the array's bottom plates sit at vref until the
* amplify edge either way.
* A stop when time equals its pause was missed once in 300 samples, and the search ran on to the
* end; a stop past the pause is met at the first time point after it, within about 2 ns.
let cycle = first + 2
let pause = cycle*period
stop when time > $&pause
tran 50n $&stop
let supply = v(vdd)[length(v(vdd)) - 1]
let from = (first + 1)*period
meas tran release when v(rst)=$&half_supply fall=1 td=$&from
let load = release - from + 50n

* successive approximation from the mid-scale reading, then the codes for the step and span
let tout = (first + 1)*period - 10n
meas tran voutp find v(outp) at=$&tout
meas tran voutn find v(outn) at=$&tout
let code = 16
if voutp > voutn
  let code = 0
end
while cycle <= last
  delete all
  if cycle = first + 2
    let pause = cycle*period + load
    stop when time > $&pause
    resume
    delete all
  end
  let loads[cycle] = time[length(time) - 1] - cycle*period
  if cycle > first + 2
    if cycle <= first + 6
      let tout = cycle*period - 10n
      meas tran voutp find v(outp) at=$&tout
      meas tran voutn find v(outn) at=$&tout
      if voutp <= voutn
        let code = labels[cycle - 1]
      end
    end
  end
  let trial = code
  if cycle < first + 6
    let trial = code + weights[cycle - first - 2]
  end
  if cycle > first + 5
    let trial = spans[cycle - first - 6]
  end
  let labels[cycle] = trial
  let bit0 = supply*(trial - 2*floor(trial/2))
  let bit1 = supply*(floor(trial/2) - 2*floor(trial/4))
  let bit2 = supply*(floor(trial/4) - 2*floor(trial/8))
  let bit3 = supply*(floor(trial/8) - 2*floor(trial/16))
  let bit4 = supply*floor(trial/16)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  let cycle = cycle + 1
  if cycle <= last
    let pause = cycle*period + load
    stop when time > $&pause
  end
  resume
end

* every reading with the code that the pins held at its amplify edge and at its read
echo "columns kind code vin vout code_at_edge code_at_read" > trim.txt
let cycle = first
while cycle <= last
  let tin = cycle*period + period/2 - 10n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let vin = vinp - vinn
  let vout = voutp - voutn
  let held_edge = 0
  let held_read = 0
  let weight = 1
  foreach bit 0 1 2 3 4
    meas tran level find v(trim$bit) at=$&tin
    if level > half_supply
      let held_edge = held_edge + weight
    end
    meas tran level find v(trim$bit) at=$&tout
    if level > half_supply
      let held_read = held_read + weight
    end
    let weight = 2*weight
  end
  let label = labels[cycle]
  set kind = code
  if cycle = first + 1
    set kind = gain
  end
  if cycle > first + 1
    if cycle < first + 6
      set kind = search
    end
  end
  echo "$kind $&label $&vin $&vout $&held_edge $&held_read" >> trim.txt
  if cycle > first + 1
    let from = cycle*period
    meas tran release when v(rst)=$&half_supply fall=1 td=$&from
    let release = release - from
    let change = loads[cycle]
    let edge = period/2
    echo "load $&label $&release $&change $&edge" >> trim.txt
  end
  if cycle = first
    let vin_mid = vin
    let vout_mid = vout
  end
  if cycle = first + 1
    let gain = (vout - vout_mid)/(vin - vin_mid)
    let best = 16
    let best_offset = abs(vout_mid/gain - vin_mid)
  end
  if cycle > first + 1
    let offset = vout/gain - vin
    if abs(offset) < best_offset
      let best = label
      let best_offset = abs(offset)
    end
  end
  let cycle = cycle + 1
end
echo "chosen $&best" >> trim.txt
rusage time
.endc
