Zamtic trimmed offset at 0 and 70 C after a trim at 27 C
.include ../spice/zamtic_analog.sp
.include stimulus.sp
.include analog.sp
.param vdd=1.8 full=0.15

* code 0 alone after the search: the code chosen is always one that the search or code 0 read,
* and the carry and the top of the span give no drift figure
.param span_readings=1

* pressure: zero, but half scale up in cycle 3 for the gain
vpressure pressure 0 pwl(0 0 11.4u 0 11.5u {full/2} 15.4u {full/2} 15.5u 0)

.include trim_search.sp

* the chosen code stays; each temperature starts again from enable, where the register holds
* code 16 until it loads the pins at the first fall of rst, so the sources change 50 ns after it,
* as read at 27 C
* reset clears the sensor's charge state but also the options and alterations, so both follow it
.control
echo "columns temperature code code_at_zero_edge code_at_half_read vin_again vin_zero vout_zero vin_half vout_half" > drift.txt
delete all
set chosen = $&best
let change = period + load
set change_at = $&change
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
  option temp = $temperature chgtol=1e-17
  stop when time > $change_at
  tran 50n 18u
  delete all
  alter vtrim0 dc = $level0
  alter vtrim1 dc = $level1
  alter vtrim2 dc = $level2
  alter vtrim3 dc = $level3
  alter vtrim4 dc = $level4
  resume
  * a second reading of the zero input, after the half-scale cycle, for the spread
  meas tran vinp find v(inp) at=17.99u
  meas tran vinn find v(inn) at=17.99u
  let vin_again = vinp - vinn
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
  * the code on the pins at the zero reading's amplify edge and at the half reading's read
  let code_zero = 0
  let code_half = 0
  let weight = 1
  foreach bit 0 1 2 3 4
    meas tran level find v(trim$bit) at=9.99u
    if level > half_supply
      let code_zero = code_zero + weight
    end
    meas tran level find v(trim$bit) at=15.99u
    if level > half_supply
      let code_half = code_half + weight
    end
    let weight = 2*weight
  end
  echo "temperature $temperature $chosen $&code_zero $&code_half $&vin_again $&vin_zero $&vout_zero $&vin_half $&vout_half" >> drift.txt
  meas tran release when v(rst)=$&half_supply fall=1 td=4u
  let release = release - 4u
  let change = $change_at - 4u
  echo "load $temperature $&release $&change 2e-06" >> drift.txt
  * the reset starts the analysis time again
  rusage time
end
.endc
.end
