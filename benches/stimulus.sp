.include sensor.sp
.param period=4u enable_at=1u disable_at=1 enable_again_at=2 excitation=3.05 code=16

* supply, reference and clock
vsupply vdd 0 {vdd}
vreference referencesource 0 0.9
rreference referencesource vref 1k
vclock clocksource 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vdd} {disable_at} {vdd} {disable_at+5n} 0
+ {enable_again_at} 0 {enable_again_at+5n} {vdd})
renable enablesource en 1k

* trim pins behind 1 kOhm, code 16 unless a search alters them
vtrim0 trimsource0 0 {vdd*(code - 2*floor(code/2))}
rtrim0 trimsource0 trim0 1k
vtrim1 trimsource1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rtrim1 trimsource1 trim1 1k
vtrim2 trimsource2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rtrim2 trimsource2 trim2 1k
vtrim3 trimsource3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim3 trimsource3 trim3 1k
vtrim4 trimsource4 0 {vdd*floor(code/16)}
rtrim4 trimsource4 trim4 1k

* sensor
* the excitation rises after the input reset has let go and falls while it holds
vexcite excitation 0 pulse(0 {excitation} 0.6u 200n 200n 2.2u {period})
xsensor excitation pressure inp inn zamtic_sensor

* output loads
cloadp outp 0 1p
cloadn outn 0 1p
