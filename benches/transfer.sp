Zamtic channel transfer from enable on the analog top, for the ends of the excitation tolerance
.include ../spice/zamtic_analog.sp
.include stimulus.sp
.include analog.sp
.param vdd=1.8 full=0.15

* pressure: seven levels, two cycles each from cycle 3, stepped while the input reset holds
vpressure pressure 0 pwl(0 0 19.4u 0 19.5u {full} 27.4u {full} 27.5u {-full}
+ 35.4u {-full} 35.5u {full/3} 43.4u {full/3} 43.5u {-full/3} 51.4u {-full/3} 51.5u {2*full/3}
+ 59.4u {2*full/3} 59.5u {-2*full/3})

* trap integration rang by up to 0.18 mV in the residual at 5 ns steps; the floating inputs and
* gates keep their charge to 1e-17 C, as in the channel bench with the logic
.option method=gear chgtol=1e-17

.control
save v(inp) v(inn) v(outp) v(outn) v(xchannel.gp) v(xchannel.gn) v(vdd)
tran 5n 68u
rusage time
let period = 4u
let full = 0.15
let first = 3
let levels = vector(7)
let levels[0] = 0
let levels[1] = 1
let levels[2] = -1
let levels[3] = 1/3
let levels[4] = -1/3
let levels[5] = 2/3
let levels[6] = -2/3
echo "columns index fraction vin vout vcm gate_error input_drift" > levels.txt
let k = 0
while k < 7
  let cycle = first + 2*k + 1
  let tin = cycle*period + period/2 - 10n
  let tearly = tin - 100n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran vgatep find v(xchannel.gp) at=$&tin
  meas tran vgaten find v(xchannel.gn) at=$&tin
  meas tran vinp_early find v(inp) at=$&tearly
  meas tran vinn_early find v(inn) at=$&tearly
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let vin = vinp - vinn
  let vout = voutp - voutn
  let vcm = (voutp + voutn)/2
  let fraction = full*levels[k]
  let gate_error = max(abs(vgatep - vinp), abs(vgaten - vinn))
  let input_drift = abs(vin - (vinp_early - vinn_early))
  echo "level $&k $&fraction $&vin $&vout $&vcm $&gate_error $&input_drift" >> levels.txt
  let k = k + 1
end

* floating gates over the whole run, from before enable
meas tran gate_high_p max v(xchannel.gp)
meas tran gate_high_n max v(xchannel.gn)
meas tran gate_low_p min v(xchannel.gp)
meas tran gate_low_n min v(xchannel.gn)
meas tran supply find v(vdd) at=67u
let gate_high = max(gate_high_p, gate_high_n)
let gate_low = min(gate_low_p, gate_low_n)
echo "gates $&gate_high $&gate_low $&supply" >> levels.txt
.endc
.end
