* the search runs inside one transient: it stops in the sample phase of each cycle,
* reads the last cycle's output and sets the code for the coming amplify phase
* trap integration put 50 uV of ringing on the inputs at 5 ns steps; gear holds 3 uV at 50 ns
.option method=gear
.control
save v(inp) v(inn) v(outp) v(outn) v(vdd)
let period = 4u
* at 1.8 V from 0 to 70 C the output at cycle 2 is within 3 uV of its settled value
let first = 2
let last = 11
let weights = vector(4)
let weights[0] = 8
let weights[1] = 4
let weights[2] = 2
let weights[3] = 1
let cycle = first + 2
while cycle <= last
  let pause = cycle*period + 1u
  stop when time = $&pause
  let cycle = cycle + 1
end
tran 50n 48u

echo "columns kind code vin vout" > trim.txt
let cycle = first
while cycle < first + 2
  let tin = cycle*period + period/2 - 10n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let vin = vinp - vinn
  let vout = voutp - voutn
  if cycle = first
    let vin_mid = vin
    let vout_mid = vout
    echo "code 16 $&vin $&vout" >> trim.txt
  else
    echo "gain 16 $&vin $&vout" >> trim.txt
    let gain = (vout - vout_mid)/(vin - vin_mid)
  end
  let cycle = cycle + 1
end
let supply = v(vdd)[length(v(vdd)) - 1]

* successive approximation from the mid-scale reading, then the codes for the step and span
let code = 16
if vout_mid > 0
  let code = 0
end
let best = 16
let best_offset = abs(vout_mid/gain - vin_mid)
let cycle = first + 2
while cycle <= last
  let trial = code
  if cycle < first + 6
    let trial = code + weights[cycle - first - 2]
  end
  if cycle = first + 6
    let trial = 15
  end
  if cycle = first + 7
    let trial = 17
  end
  if cycle = first + 8
    let trial = 0
  end
  if cycle = first + 9
    let trial = 31
  end
  if trial < 0
    let trial = 0
  end
  if trial > 31
    let trial = 31
  end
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
  resume
  let tin = cycle*period + period/2 - 10n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let vin = vinp - vinn
  let vout = voutp - voutn
  let offset = vout/gain - vin
  if cycle < first + 6
    echo "search $&trial $&vin $&vout" >> trim.txt
    if vout <= 0
      let code = trial
    end
  else
    echo "code $&trial $&vin $&vout" >> trim.txt
  end
  if abs(offset) < best_offset
    let best = trial
    let best_offset = abs(offset)
  end
  let cycle = cycle + 1
end
echo "chosen $&best 0 0" >> trim.txt
rusage time
.endc
