Zamtic channel from enable at a constant full-scale input, read every cycle, for ready's count
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.include channel_top.sp
.param vdd=1.8 full=0.15

vpressure pressure 0 {full}

.option method=gear

.control
save v(en) v(ready) v(inp) v(inn) v(outp) v(outn) v(xchannel.xanalog.vbp) v(xchannel.xanalog.vpump)
tran 5n 68u
rusage time
let period = 4u
let half = 0.5*v(en)[length(v(en))-1]
meas tran enabled when v(en)=$&half rise=1
meas tran ready_at when v(ready)=$&half rise=1
echo "columns enable ready" > enable.txt
echo "times $&enabled $&ready_at" >> enable.txt

* each cycle: the bias 10 ns before clk falls, just before the pump lift, the sampled input at the
* same instant, and the reading at the end of the amplify phase
echo "columns cycle lift vbp vpump vin vout ready" >> enable.txt
let k = 0
while k < 17
  let tlift = k*period + period/2 - 10n
  let tout = (k + 1)*period - 10n
  meas tran vbp find v(xchannel.xanalog.vbp) at=$&tlift
  meas tran vpump find v(xchannel.xanalog.vpump) at=$&tlift
  meas tran vinp find v(inp) at=$&tlift
  meas tran vinn find v(inn) at=$&tlift
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  meas tran flag find v(ready) at=$&tout
  let vin = vinp - vinn
  let vout = voutp - voutn
  let high = flag gt half
  echo "cycle $&k $&tlift $&vbp $&vpump $&vin $&vout $&high" >> enable.txt
  let k = k + 1
end
.endc
.end
