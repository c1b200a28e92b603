zamtic_bias block check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/zamtic_follower.sp
.include ../../spice/zamtic_bias.sp
.param vdd=1.8

* stand-in for one pump driver: an inverter on vpump lifting a 22 x 5 um x 4 um MOS capacitor
.subckt pump_driver vpump vss clock gate
xp pump clock vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn pump clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap pump gate pump vss sky130_fd_pr__nfet_01v8 w=110 l=4 nf=22 ad=31.9 as=31.9 pd=233 ps=233
.ends pump_driver

vsupply supply 0 {vdd}
vbiassupply supply vdd_bias 0
vfollowersupply supply vdd_follower 0
* enabled at 20 us, after the supply has settled
venable enable_source 0 pwl(0 0 20u 0 20.01u {vdd})
renable enable_source en 1k
vreference vref_source 0 0.9
rreference vref_source vref 1k

xbias vdd_bias 0 vref en vbp vpump zamtic_bias

* followers at both ends of the input common-mode range
vinput_low low_source 0 0.6
vinput_high high_source 0 0.8
rinput_low low_source in_low 1k
rinput_high high_source in_high 1k
vdrain_low drain_low 0 0
vdrain_high drain_high 0 0
xfollower_low vdd_follower drain_low in_low out_low vbp zamtic_follower
xfollower_high vdd_follower drain_high in_high out_high vbp zamtic_follower
cout_low out_low 0 1p
cout_high out_high 0 1p

vclock clock_source 0 pulse({vdd} 0 2u 2n 2n 2u 4u)
rclock clock_source clock 1k
vgate gate_source 0 0.9
rgate_p gate_source gate_p 1k
rgate_n gate_source gate_n 1k
xpump_p vpump 0 clock gate_p pump_driver
xpump_n vpump 0 clock gate_n pump_driver

.control
save v(vbp) v(vpump) v(xbias.a) v(xbias.tap) v(xbias.xreplica.replica) v(out_low) v(out_high) v(supply) i(vbiassupply) i(vfollowersupply) i(vdrain_low) i(vdrain_high)
tran 10n 80u
meas tran idd_off avg i(vbiassupply) from=10u to=20u
meas tran idd_follower_off avg i(vfollowersupply) from=10u to=20u
meas tran vbp_off avg v(vbp) from=10u to=20u
meas tran supply_off avg v(supply) from=10u to=20u
meas tran vpump_off avg v(vpump) from=10u to=20u
meas tran idd_on avg i(vbiassupply) from=64u to=80u
meas tran i_low avg i(vdrain_low) from=64u to=80u
meas tran i_high avg i(vdrain_high) from=64u to=80u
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
let idd_follower_off_ua = idd_follower_off*1e6
let vdd_minus_vbp_off_mv = (supply_off-vbp_off)*1e3
let idd_bias_ua = idd_on*1e6
let i_follower_low_ua = i_low*1e6
let i_follower_high_ua = i_high*1e6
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
