Zamtic follower headroom at full-scale input on the analog top with a given common-mode code
.include ../../spice/zamtic_analog.sp
.include ../stimulus.sp
.include ../analog.sp
.param full=0.15

* full scale up from the start, the higher output on outp
vpressure pressure 0 {full}

.control
save v(outp) v(outn) v(vdd) v(xchannel.p1)
tran 5n 24u
rusage time
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2

* at the sampling instant of cycle 5 and at the end of its amplify phase
meas tran sampled when v(xchannel.p1)=$&half fall=1 from=21u
let before = sampled - 2n
meas tran sample_p find v(outp) at=$&before
meas tran sample_n find v(outn) at=$&before
meas tran hold_p find v(outp) at=23.99u
meas tran hold_n find v(outn) at=23.99u
let headroom_sample = supply - max(sample_p, sample_n)
let headroom = supply - max(hold_p, hold_n)
let difference = hold_p - hold_n
echo "columns headroom headroom_sample difference supply" > headroom.txt
echo "headroom $&headroom $&headroom_sample $&difference $&supply" >> headroom.txt
.endc
.end
