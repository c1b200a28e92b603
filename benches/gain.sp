Zamtic gain from the sampled input to the follower outputs
.include ../spice/zamtic_analog.sp
.include stimulus.sp
.include analog.sp
.param vdd=1.8 full=0.15

* pressure: half scale down, zero, half scale up, two cycles each from cycle 2
vpressure pressure 0 pwl(0 {-full/2} 15.4u {-full/2} 15.5u 0 23.4u 0 23.5u {full/2})

.option method=gear

.control
save v(inp) v(inn) v(outp) v(outn) v(xchannel.gp) v(xchannel.gn)
tran 20n 32u
rusage time
let period = 4u
echo "columns index vin vgate vout" > gain.txt
let k = 0
while k < 3
  let cycle = 3 + 2*k
  let tin = cycle*period + period/2 - 10n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran vgatep find v(xchannel.gp) at=$&tout
  meas tran vgaten find v(xchannel.gn) at=$&tout
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let vin = vinp - vinn
  let vgate = vgatep - vgaten
  let vout = voutp - voutn
  echo "level $&k $&vin $&vgate $&vout" >> gain.txt
  let k = k + 1
end
.endc
.end
