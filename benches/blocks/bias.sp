zamtic_bias block check
.include ../../spice/zamtic_core.sp
.include ../../spice/zamtic_bias.sp
.param vdd=1.8

vsupply supply 0 {vdd}
vbiassupply supply vdd_bias 0
vfollowersupply_low supply vdd_low 0
vfollowersupply_high supply vdd_high 0
* enabled at 20 us, after the supply has settled
venable enable_source 0 pwl(0 0 20u 0 20.01u {vdd})
renable enable_source en 1k
vreference vref_source 0 0.9
rreference vref_source vref 1k

xbias vdd_bias 0 vref en vbp vpump level zamtic_bias

* two cores, both followers of each at one end of the input common-mode range; switches open;
* only the first lifts its pumps each cycle, so vpump carries the load of one channel
vinput_low low_source 0 0.6
vinput_high high_source 0 0.8
rinput_low_p low_source in_low_p 1k
rinput_low_n low_source in_low_n 1k
rinput_high_p high_source in_high_p 1k
rinput_high_n high_source in_high_n 1k
vclock clock_source 0 pulse({vdd} 0 2u 2n 2n 2u 4u)
rclock clock_source clock 1k
vsample sample_source 0 0
rsample sample_source p1 1k
rsampleb supply p1b 1k
rreset sample_source rst 1k
xlow vdd_low 0 sense_low_p sense_low_n in_low_p in_low_n p1 p1b clock rst vpump vbp out_low out_low_n zamtic_core
xhigh vdd_high 0 sense_high_p sense_high_n in_high_p in_high_n p1 p1b p1b rst vpump vbp out_high out_high_n zamtic_core
cout_low out_low 0 1p
cout_low_n out_low_n 0 1p
cout_high out_high 0 1p
cout_high_n out_high_n 0 1p
rsense_low_p sense_low_p 0 1meg
rsense_low_n sense_low_n 0 1meg
rsense_high_p sense_high_p 0 1meg
rsense_high_n sense_high_n 0 1meg

.control
save v(vbp) v(vpump) v(xbias.a) v(xbias.tap) v(xbias.xreplica.replica) v(out_low) v(out_high) v(supply) i(vbiassupply) i(vfollowersupply_low) i(vfollowersupply_high)
tran 10n 80u
meas tran idd_off avg i(vbiassupply) from=10u to=20u
meas tran idd_follower_off avg i(vfollowersupply_low) from=10u to=20u
meas tran vbp_off avg v(vbp) from=10u to=20u
meas tran supply_off avg v(supply) from=10u to=20u
meas tran vpump_off avg v(vpump) from=10u to=20u
meas tran idd_on avg i(vbiassupply) from=64u to=80u
meas tran i_low avg i(vfollowersupply_low) from=64u to=80u
meas tran i_high avg i(vfollowersupply_high) from=64u to=80u
meas tran vbp_on avg v(vbp) from=64u to=80u
meas tran vpump_on find v(vpump) at=77.95u
meas tran reference_v avg v(xbias.a) from=64u to=80u
meas tran replica_input_v avg v(xbias.tap) from=64u to=80u
meas tran replica_output_v avg v(xbias.xreplica.replica) from=64u to=80u
meas tran out_low_v avg v(out_low) from=64u to=80u
meas tran out_high_v avg v(out_high) from=64u to=80u
let vbp_error = abs(v(vbp)-vbp_on)
meas tran t_vbp when vbp_error=0.01*vbp_on cross=last
let cycle_time = time-4e-6*floor(time/4e-6)
let judged = (cycle_time lt 2e-6) + (cycle_time gt 3e-6)
let vpump_error = abs(v(vpump)-vpump_on)*judged
meas tran t_vpump when vpump_error=0.01*vpump_on cross=last
let t_enable_us = (max(t_vbp, t_vpump)-20e-6)*1e6
let idd_off_ua = idd_off*1e6
let idd_follower_off_ua = idd_follower_off*1e6/2
let vdd_minus_vbp_off_mv = (supply_off-vbp_off)*1e3
let idd_bias_ua = idd_on*1e6
let i_follower_low_ua = i_low*1e6/2
let i_follower_high_ua = i_high*1e6/2
echo "idd_off_ua = $&idd_off_ua"
echo "idd_follower_off_ua = $&idd_follower_off_ua"
echo "vdd_minus_vbp_off_mv = $&vdd_minus_vbp_off_mv"
echo "vpump_off_v = $&vpump_off"
echo "t_enable_us = $&t_enable_us"
echo "idd_bias_ua = $&idd_bias_ua"
echo "i_follower_low_ua = $&i_follower_low_ua"
echo "i_follower_high_ua = $&i_follower_high_ua"
echo "vbp_v = $&vbp_on"
echo "vpump_v = $&vpump_on"
echo "reference_v = $&reference_v"
echo "replica_input_v = $&replica_input_v"
echo "replica_output_v = $&replica_output_v"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
.end
