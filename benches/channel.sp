Zamtic channel from enable with the logic and the sensor model at its input
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.include channel_top.sp
.param vdd=1.8 full=0.15

* ready rises at the amplify edge of this cycle after the enable at 1 us, READY_CYCLES + 1 falls of
* clk after the first, and the readings start there
.param ready_cycle=5

* pressure: zero from the start, then six levels of two cycles each from ready_cycle + 2, then
* zero again for two cycles; each step falls late in an amplify phase, while the input reset holds
vpressure pressure 0 pwl(0 0
+ {(ready_cycle+1)*period+3.4u} 0 {(ready_cycle+1)*period+3.5u} {full}
+ {(ready_cycle+3)*period+3.4u} {full} {(ready_cycle+3)*period+3.5u} {-full}
+ {(ready_cycle+5)*period+3.4u} {-full} {(ready_cycle+5)*period+3.5u} {full/3}
+ {(ready_cycle+7)*period+3.4u} {full/3} {(ready_cycle+7)*period+3.5u} {-full/3}
+ {(ready_cycle+9)*period+3.4u} {-full/3} {(ready_cycle+9)*period+3.5u} {2*full/3}
+ {(ready_cycle+11)*period+3.4u} {2*full/3} {(ready_cycle+11)*period+3.5u} {-2*full/3}
+ {(ready_cycle+13)*period+3.4u} {-2*full/3} {(ready_cycle+13)*period+3.5u} 0)

* en falls in the sample phase after the last level and rises again in its amplify phase; the run
* goes on until ready has risen again and two readings have been taken
.param disable_at={(ready_cycle+16)*period+0.6u} enable_again_at={(ready_cycle+16)*period+3.1u}
.csparam period={period}
.csparam cycles={2*ready_cycle+19}

* trap integration rang by up to 0.18 mV in the residual at 5 ns steps
.option method=gear

.control
save v(en) v(ready) v(pressure) v(inp) v(inn) v(outp) v(outn) v(xchannel.xanalog.gp)
+ v(xchannel.xanalog.gn) v(vdd)
let stop = cycles*period
tran 5n $&stop
rusage time
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2

* enable and ready edges at half supply
meas tran enabled when v(en)=$&half rise=1
meas tran disabled when v(en)=$&half fall=1
meas tran enabled_again when v(en)=$&half rise=2
meas tran ready_rise when v(ready)=$&half rise=1
meas tran ready_fall when v(ready)=$&half fall=1
meas tran ready_rise_again when v(ready)=$&half rise=2
meas tran ready_before max v(ready) from=0 to=$&enabled
let from = disabled + 20n
meas tran ready_disabled max v(ready) from=$&from to=$&enabled_again
echo "columns enabled disabled enabled_again" > readings.txt
echo "enable $&enabled $&disabled $&enabled_again" >> readings.txt
echo "columns rise fall rise_again highest_before highest_disabled supply" >> readings.txt
echo "ready $&ready_rise $&ready_fall $&ready_rise_again $&ready_before $&ready_disabled $&supply" >> readings.txt

* every cycle: input and gates 10 ns before the sampling edge, input 100 ns earlier, output at the
* end of the amplify phase, and ready there; post judges the readings taken while ready is high
echo "columns cycle time pressure vin vout vcm gate_error input_drift ready" >> readings.txt
let k = 1
while k < cycles
  let tin = k*period + period/2 - 10n
  let tearly = tin - 100n
  let tout = (k + 1)*period - 10n
  meas tran level find v(pressure) at=$&tin
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran vgatep find v(xchannel.xanalog.gp) at=$&tin
  meas tran vgaten find v(xchannel.xanalog.gn) at=$&tin
  meas tran vinp_early find v(inp) at=$&tearly
  meas tran vinn_early find v(inn) at=$&tearly
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  meas tran flag find v(ready) at=$&tout
  let vin = vinp - vinn
  let vout = voutp - voutn
  let vcm = (voutp + voutn)/2
  let gate_error = max(abs(vgatep - vinp), abs(vgaten - vinn))
  let input_drift = abs(vin - (vinp_early - vinn_early))
  let high = flag gt half
  echo "reading $&k $&tout $&level $&vin $&vout $&vcm $&gate_error $&input_drift $&high" >> readings.txt
  let k = k + 1
end

* floating gates over the whole run, from before enable through the en toggle
meas tran gate_high_p max v(xchannel.xanalog.gp)
meas tran gate_high_n max v(xchannel.xanalog.gn)
meas tran gate_low_p min v(xchannel.xanalog.gp)
meas tran gate_low_n min v(xchannel.xanalog.gn)
let gate_high = max(gate_high_p, gate_high_n)
let gate_low = min(gate_low_p, gate_low_n)
echo "gates $&gate_high $&gate_low $&supply" >> readings.txt
.endc
.end
