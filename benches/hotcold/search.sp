Zamtic common-mode search from enable at the run's own supply and temperature, logic at transistor level
.include ../../spice/zamtic_channel.sp
.include ../stimulus.sp
.include ../channel_top.sp
.param full=0.15

* the sensor at its reference pressure
vpressure pressure 0 0

.control
save v(cm0) v(cm1) v(cm2) v(cm3) v(ready) v(vdd)
tran 5n 25u
rusage time
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
meas tran flag find v(ready) at=24.9u
let code = 0
let bit = 0
foreach node cm0 cm1 cm2 cm3
  meas tran level find v($node) at=24.9u
  let code = code + (level gt half)*2^bit
  let bit = bit + 1
end
let ready_high = flag gt half
echo "columns code ready supply" > search.txt
echo "search $&code $&ready_high $&supply" >> search.txt
.endc
.end
