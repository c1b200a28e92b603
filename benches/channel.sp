Zamtic channel from enable with the sensor model at its input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.param vdd=1.8 full=0.15

* pressure: five levels, two cycles each from cycle 6, stepped while the input reset holds
vpressure pressure 0 pwl(0 0 31.4u 0 31.5u {full} 39.4u {full} 39.5u {-full}
+ 47.4u {-full} 47.5u {full/2} 55.4u {full/2} 55.5u {-full/2})

.control
save v(inp) v(inn) v(outp) v(outn) v(xchannel.gp) v(xchannel.gn) v(vdd)
tran 5n 64u
rusage time
let period = 4u
let full = 0.15
let first = 6
let levels = vector(5)
let levels[0] = 0
let levels[1] = 1
let levels[2] = -1
let levels[3] = 0.5
let levels[4] = -0.5
echo "columns index fraction vin vout vcm" > levels.txt
let k = 0
while k < 5
  let cycle = first + 2*k + 1
  let tin = cycle*period + period/2 - 10n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let vin = vinp - vinn
  let vout = voutp - voutn
  let vcm = (voutp + voutn)/2
  let fraction = full*levels[k]
  echo "level $&k $&fraction $&vin $&vout $&vcm" >> levels.txt
  let k = k + 1
end
meas tran gate_high_p max v(xchannel.gp) from=24u to=64u
meas tran gate_high_n max v(xchannel.gn) from=24u to=64u
meas tran gate_low_p min v(xchannel.gp) from=24u to=64u
meas tran gate_low_n min v(xchannel.gn) from=24u to=64u
meas tran supply find v(vdd) at=63u
let gate_high = max(gate_high_p, gate_high_n)
let gate_low = min(gate_low_p, gate_low_n)
echo "gates $&gate_high $&gate_low $&supply" >> levels.txt
.endc
.end
