Zamtic trim code search of one sample at 1.8 V and 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.param vdd=1.8 full=0.15

* trim pins, set by the search
vtrim0 trimsource0 0 0
rtrim0 trimsource0 trim0 1k
vtrim1 trimsource1 0 0
rtrim1 trimsource1 trim1 1k
vtrim2 trimsource2 0 0
rtrim2 trimsource2 trim2 1k
vtrim3 trimsource3 0 0
rtrim3 trimsource3 trim3 1k
vtrim4 trimsource4 0 {vdd}
rtrim4 trimsource4 trim4 1k

* pressure: zero, but half scale up in cycle 7 for the gain of this sample
vpressure pressure 0 pwl(0 0 27.4u 0 27.5u {full/2} 31.4u {full/2} 31.5u 0)

.include trim_search.sp
.end
