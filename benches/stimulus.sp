.include sensor.sp
.param period=4u enable_at=1u excitation=3.05

* supply, reference and clock
vsupply vdd 0 {vdd}
vreference referencesource 0 0.9
rreference referencesource vref 1k
vclock clocksource 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vdd})
renable enablesource en 1k

* sensor
* the excitation rises after the input reset has let go and falls while it holds
vexcite excitation 0 pulse(0 {excitation} 0.6u 200n 200n 2.2u {period})
xsensor excitation pressure inp inn zamtic_sensor

* channel and its loads
xchannel vdd 0 clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn zamtic_channel
cloadp outp 0 1p
cloadn outn 0 1p
