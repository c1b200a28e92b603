Zamtic output settling after a full-scale step from the opposite full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zamtic_channel.sp
.include stimulus.sp
.param vdd=1.8 full=0.15

* pressure: full scale down up to cycle 7, full scale up in cycle 8
vpressure pressure 0 pwl(0 {-full} 31.4u {-full} 31.5u {full})

.control
save v(outp) v(outn) v(xchannel.p2d) v(vdd)
tran 1n 36u
rusage time
meas tran edge when v(xchannel.p2d)=0.9 rise=1 from=34u
meas tran vhigh find v(outp) at=35.99u
meas tran vlow find v(outn) at=35.99u
meas tran supply find v(vdd) at=35.99u
let headroom_v = supply - vhigh
print headroom_v
let differential = v(outp) - v(outn)
echo "window $&edge 35.99e-6" > settle.txt
wrdata settle_wave.txt differential
.endc
.end
