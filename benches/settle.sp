Zamtic output settling and memory after a full-scale step from the opposite full scale
.include ../spice/zamtic_analog.sp
.include stimulus.sp
.include analog.sp
.param vdd=1.8 full=0.15

* pressure: full scale down up to cycle 4, full scale up from cycle 5
vpressure pressure 0 pwl(0 {-full} 19.4u {-full} 19.5u {full})

* The memory is a difference of 1e-4 of the output, and the held gates float: with the trapezoid
* rule at 1 ns and the 1 TOhm leak it read 0.168 mV at ss_lowcap, against 0.036 mV here. These
* tolerances step each edge at under 0.1 ns; between the edges the gates only hold, and a 0.5 ns
* ceiling there (0.036 mV), a reltol of 1e-5 (0.035 mV) or a first step of 0.5 ns (0.034 mV) moved
* it by about 1 uV.
.option method=gear reltol=1e-4 chgtol=1e-18

.control
save v(outp) v(outn) v(xchannel.p2d) v(xchannel.p1) v(vdd)
tran 0.5n 28u 0 5n
rusage time
meas tran edge when v(xchannel.p2d)=0.9 rise=1 from=22u
meas tran supply find v(vdd) at=23.99u

* headroom at the sampling instant of cycle 6 and at the end of its amplify phase
meas tran sampled when v(xchannel.p1)=0.9 fall=1 from=25u
let before = sampled - 2n
meas tran sample_high_p find v(outp) at=$&before
meas tran sample_high_n find v(outn) at=$&before
meas tran hold_high_p find v(outp) at=27.99u
meas tran hold_high_n find v(outn) at=27.99u
let headroom_sample_v = supply - max(sample_high_p, sample_high_n)
let headroom_v = supply - max(hold_high_p, hold_high_n)
print headroom_sample_v headroom_v

* memory: the first reading after the step against the second
meas tran first_p find v(outp) at=23.99u
meas tran first_n find v(outn) at=23.99u
meas tran second_p find v(outp) at=27.99u
meas tran second_n find v(outn) at=27.99u
let memory_mv = 1e3*abs((first_p - first_n) - (second_p - second_n))
print memory_mv

let differential = v(outp) - v(outn)
echo "window $&edge 23.99e-6" > settle.txt
wrdata settle_wave.txt differential
.endc
.end
