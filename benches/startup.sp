Zamtic start-up from a supply ramp and enable, then the clock stopped in the sample phase
.include ../spice/zamtic_analog.sp
.include sensor.sp
.param vdd=1.8 excitation=3.05

* supply and enable ramp together over 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})
venable enablesource 0 pwl(0 0 10u {vdd})
renable enablesource en 1k
vreference referencesource 0 0.9
rreference referencesource vref 1k

* sixteen clock cycles, then the clock stays high from 66 us
vclock clocksource 0 pulse({vdd} 0 2u 5n 5n 1995n 4u 16)
rclock clocksource clk 1k
vexcite excitation 0 pulse(0 {excitation} 0.6u 200n 200n 2.2u 4u)
vpressure pressure 0 0
xsensor excitation pressure inp inn zamtic_sensor

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trimsource4 0 pwl(0 0 10u {vdd})
rtrim4 trimsource4 trim4 1k

xchannel vdd 0 clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn rst zamtic_analog
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(xchannel.vbp) v(xchannel.vpump)
tran 10n 100u
rusage time
meas tran vbp_v avg v(xchannel.vbp) from=50u to=66u
meas tran vpump_v avg v(xchannel.vpump) from=62.5u to=64u
let vbp_error = abs(v(xchannel.vbp) - vbp_v)
meas tran t_vbp when vbp_error=0.01*vbp_v cross=last to=66u
* vpump is not judged in the microsecond after each lift, where its dip is allowed
let cycle_time = time - 4u*floor(time/4u)
let judged = (cycle_time lt 2u) + (cycle_time gt 3u)
let vpump_error = abs(v(xchannel.vpump) - vpump_v)*judged
meas tran t_vpump when vpump_error=0.01*vpump_v cross=last to=66u
let t_start_us = max(t_vbp, t_vpump)*1e6
meas tran vbp_stopped_min min v(xchannel.vbp) from=66u to=100u
meas tran vbp_stopped_max max v(xchannel.vbp) from=66u to=100u
meas tran vpump_stopped find v(xchannel.vpump) at=100u
let clock_stop_vbp_mv = 1e3*max(abs(vbp_stopped_min - vbp_v), abs(vbp_stopped_max - vbp_v))
let clock_stop_vpump_mv = 1e3*abs(vpump_stopped - vpump_v)
print t_start_us vbp_v vpump_v clock_stop_vbp_mv clock_stop_vpump_mv
.endc
.end
