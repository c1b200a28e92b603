Zamtic supply current over whole clock cycles after start-up
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.param vdd=1.8 full=0.15

* pressure steps between cycles, so the pump and outputs move
vpressure pressure 0 pwl(0 0 27.4u 0 27.5u {full} 31.4u {full} 31.5u {-full} 35.4u {-full} 35.5u 0)

.control
save i(vsupply) i(vreference)
tran 5n 40u
rusage time
meas tran supply avg i(vsupply) from=24u to=40u
meas tran reference avg i(vreference) from=24u to=40u
let idd_ua = -1e6*supply
let iref_ua = -1e6*reference
print idd_ua iref_ua
.endc
.end
