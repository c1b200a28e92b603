Zamtic trimmed offset at 0 and 70 C after a trim at 27 C
.include ../spice/zamtic_analog.sp
.include stimulus.sp
.include analog.sp
.param vdd=1.8 full=0.15

* pressure: zero, but half scale up in cycle 3 for the gain
vpressure pressure 0 pwl(0 0 11.4u 0 11.5u {full/2} 15.4u {full/2} 15.5u 0)

.include trim_search.sp

* the chosen code stays, and each temperature starts again from enable;
* reset clears the sensor's charge state but also the options and alterations, so both follow it
.control
echo "columns temperature code vin_first vin_zero vout_zero vin_half vout_half" > drift.txt
delete all
set chosen = $&best
let bit0 = supply*(best - 2*floor(best/2))
let bit1 = supply*(floor(best/2) - 2*floor(best/4))
let bit2 = supply*(floor(best/4) - 2*floor(best/8))
let bit3 = supply*(floor(best/8) - 2*floor(best/16))
let bit4 = supply*floor(best/16)
set level0 = $&bit0
set level1 = $&bit1
set level2 = $&bit2
set level3 = $&bit3
set level4 = $&bit4
foreach temperature 0 70
  reset
  option temp = $temperature
  alter vtrim0 dc = $level0
  alter vtrim1 dc = $level1
  alter vtrim2 dc = $level2
  alter vtrim3 dc = $level3
  alter vtrim4 dc = $level4
  tran 50n 16u
  * a second reading of the zero input, from the first sample after enable, for the spread
  meas tran vinp find v(inp) at=5.99u
  meas tran vinn find v(inn) at=5.99u
  let vin_first = vinp - vinn
  meas tran vinp find v(inp) at=9.99u
  meas tran vinn find v(inn) at=9.99u
  meas tran voutp find v(outp) at=11.99u
  meas tran voutn find v(outn) at=11.99u
  let vin_zero = vinp - vinn
  let vout_zero = voutp - voutn
  meas tran vinp find v(inp) at=13.99u
  meas tran vinn find v(inn) at=13.99u
  meas tran voutp find v(outp) at=15.99u
  meas tran voutn find v(outn) at=15.99u
  let vin_half = vinp - vinn
  let vout_half = voutp - voutn
  echo "temperature $temperature $chosen $&vin_first $&vin_zero $&vout_zero $&vin_half $&vout_half" >> drift.txt
end
rusage time
.endc
.end
