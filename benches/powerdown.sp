Zamtic supply current with en low, the clock and excitation running and then the clock stopped
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.include channel_top.sp
.param vdd=1.8 full=0.15

* en stays low for the whole run
.param enable_at=1

.control
save i(vsupply) v(clk)
tran 5n 16u
rusage time
meas tran running avg i(vsupply) from=8u to=16u
meas tran clock_swing max v(clk) from=8u to=16u

* the clock held low, as a host that stops it; the excitation runs on
alter @vclock[pulse] = [ 0 0 0 5n 5n 2u 4u ]
tran 5n 16u
rusage time
meas tran stopped avg i(vsupply) from=8u to=16u
meas tran stopped_swing max v(clk) from=8u to=16u

let powerdown_na = -1e9*tran1.running
let powerdown_stopped_na = -1e9*stopped
let clock_swing_v = tran1.clock_swing
let stopped_swing_v = stopped_swing
print powerdown_na powerdown_stopped_na clock_swing_v stopped_swing_v
.endc
.end
