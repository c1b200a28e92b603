Zamtic trim code search of one sample at 1.8 V and 27 C
.include ../spice/zamtic_analog.sp
.include stimulus.sp
.include analog.sp
.param vdd=1.8 full=0.15 span_readings=4

* pressure: zero, but half scale up in cycle 3 for the gain of this sample
vpressure pressure 0 pwl(0 0 11.4u 0 11.5u {full/2} 15.4u {full/2} 15.5u 0)

.include trim_search.sp
.end
