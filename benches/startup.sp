Zamtic start-up from a supply ramp with en held low, then enable, then the clock stopped in the sample phase
.include ../spice/zamtic_channel.sp
.include sensor.sp
.param vdd=1.8 excitation=3.05 period=4u

* the supply ramps over 10 us and reaches 1.62 V by 10 us at every corner; en is held low for
* 11 us after that, where the operating conditions ask for two clk cycles, 8 us, and rises 1 us
* into a sample phase
vsupply vdd 0 pwl(0 0 10u {vdd})
venable enablesource 0 pwl(0 0 21u 0 21.005u {vdd})
renable enablesource en 1k
vreference referencesource 0 0.9
rreference referencesource vref 1k

* twelve clock cycles, then the clock stays high from 48 us, so it stops in a sample phase
vclock clocksource 0 pulse({vdd} 0 2u 5n 5n 1995n {period} 12)
rclock clocksource clk 1k
vexcite excitation 0 pulse(0 {excitation} 0.6u 200n 200n 2.2u {period})
vpressure pressure 0 0
xsensor excitation pressure inp inn zamtic_sensor

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trimsource4 0 pwl(0 0 10u {vdd})
rtrim4 trimsource4 trim4 1k

.include channel_top.sp
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(vdd) v(en) v(ready) v(vref) v(xchannel.xanalog.vbp) v(xchannel.xanalog.vpump)
tran 10n 84u
rusage time
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
meas tran powered when v(vdd)=1.619 rise=1
meas tran enabled when v(en)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran ready_before max v(ready) from=$&powered to=$&enabled
echo "columns powered enabled ready highest_before supply" > startup.txt
echo "times $&powered $&enabled $&ready_rise $&ready_before $&supply" >> startup.txt

* vbp and vpump 10 ns before each clk fall, just before the pump lift, where vref has recovered
* from the kick of the excitation edge; the last of these, at 45.99 us, ends the last whole cycle
echo "columns cycle time vbp vpump" >> startup.txt
let k = 0
while k < 12
  let tlift = 2u + k*4u - 10n
  meas tran vbp find v(xchannel.xanalog.vbp) at=$&tlift
  meas tran vpump find v(xchannel.xanalog.vpump) at=$&tlift
  echo "cycle $&k $&tlift $&vbp $&vpump" >> startup.txt
  let k = k + 1
end

* the last whole cycle, from 44 us, against the levels before its lift at 45.99 us: vref in the
* first 0.5 us of the sample phase, as the bottom plates return to it and the input reset releases,
* vref from there to the lift, over the excitation's rise at 0.6 us, and vpump over the microsecond
* after the lift
meas tran vref_lift find v(vref) at=45.99u
meas tran vref_return min v(vref) from=44u to=44.5u
meas tran vref_high max v(vref) from=44.5u to=45.99u
meas tran vref_low min v(vref) from=44.5u to=45.99u
meas tran vpump_lift find v(xchannel.xanalog.vpump) at=45.99u
meas tran vpump_low min v(xchannel.xanalog.vpump) from=46u to=47u
echo "columns vref_lift vref_return vref_high vref_low vpump_lift vpump_low" >> startup.txt
echo "kicks $&vref_lift $&vref_return $&vref_high $&vref_low $&vpump_lift $&vpump_low" >> startup.txt

* the clock stopped high from 48 us: bias from 50 us to the end
meas tran vbp_stopped_low min v(xchannel.xanalog.vbp) from=50u to=84u
meas tran vbp_stopped_high max v(xchannel.xanalog.vbp) from=50u to=84u
meas tran vpump_stopped find v(xchannel.xanalog.vpump) at=84u
echo "columns vbp_low vbp_high vpump_end" >> startup.txt
echo "stopped $&vbp_stopped_low $&vbp_stopped_high $&vpump_stopped" >> startup.txt
.endc
.end
