Zamtic supply current over whole clock cycles after start-up, with the logic
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.include channel_top.sp
.param vdd=1.8 full=0.15

* pressure steps between cycles, so the pump and outputs move
vpressure pressure 0 pwl(0 0 15.4u 0 15.5u {full} 19.4u {full} 19.5u {-full} 23.4u {-full} 23.5u 0)

.control
save i(vsupply) i(vreference)
tran 5n 28u
rusage time
meas tran supply avg i(vsupply) from=12u to=28u
meas tran reference avg i(vreference) from=12u to=28u
let idd_ua = -1e6*supply
let iref_ua = -1e6*reference
print idd_ua iref_ua
.endc
.end
