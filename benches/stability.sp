zamtic_bias loop stability
.include ../spice/zamtic_core.sp
.include ../spice/zamtic_bias.sp
.param vdd=1.8

* bias with its loads: the core idle in the sample phase, pump nodes at vss
.subckt loaded_load vdd vbp vpump
vinput input_source 0 0.9
rinput_p input_source in_p 1k
rinput_n input_source in_n 1k
vsample sample_source 0 {vdd}
rsample sample_source p1 1k
rsampleb 0 p1b 1k
rpump sample_source p2db 1k
rreset 0 rst 1k
xcore vdd 0 in_p in_n gate_p gate_n p1 p1b p2db rst vpump vbp out_p out_n zamtic_core
cout_p out_p 0 1p
cout_n out_n 0 1p
.ends loaded_load

vsupply vdd 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k

* loops broken at the amplifier inputs: the inductor keeps the DC point, the capacitor injects
vreference vref_source 0 0.9
rreference vref_source vref 1k
xenable vdd 0 en en_b zamtic_bias_enable
xreference vdd 0 a_loop vref vbp en zamtic_bias_amplifier
xreplica vdd 0 vbp a tap level nbias en en_b zamtic_bias_replica
xregulator vdd 0 vref feedback_loop vpump nbias en zamtic_bias_regulator
xdivider 0 vpump feedback en_b zamtic_bias_divider
lreference a a_loop 1e9
creference a_loop inject_reference 1
vinject_reference inject_reference 0 dc 0 ac 1
lpump feedback feedback_loop 1e9
cpump feedback_loop inject_pump 1
vinject_pump inject_pump 0 dc 0 ac 0
xload vdd vbp vpump loaded_load

* whole bias for the step: vref steps by 10 mV
vreference_step vref_step_source 0 pwl(0 0.9 20u 0.9 20.01u 0.91)
rreference_step vref_step_source vref_step 1k
xbias vdd 0 vref_step en vbp_step vpump_step level_step zamtic_bias
xload_step vdd vbp_step vpump_step loaded_load

* Gear integration: after the vref step the trapezoid rule held the step near 1 ns for 40 us
* at ff_hot with no ringing in the waveform, 22 minutes a run; Gear gives the same levels
.option method=gear

.control
save v(a) v(a_loop) v(feedback) v(feedback_loop)
ac dec 40 10 100meg
let loop_reference = -v(a)/v(a_loop)
let gain_reference = db(loop_reference)
let phase_reference = 180/pi*cph(loop_reference)
meas ac ugf_reference when gain_reference=0 fall=1
meas ac phase_at_reference find phase_reference at=ugf_reference
alter vinject_reference acmag=0
alter vinject_pump acmag=1
ac dec 40 10 100meg
let loop_pump = -v(feedback)/v(feedback_loop)
let gain_pump = db(loop_pump)
let phase_pump = 180/pi*cph(loop_pump)
meas ac ugf_pump when gain_pump=0 fall=1
meas ac phase_at_pump find phase_pump at=ugf_pump
let dc_gain_reference_db = ac1.gain_reference[0]
let dc_gain_pump_db = gain_pump[0]
let pm_reference_deg = 180+ac1.phase_at_reference
let pm_pump_deg = 180+phase_at_pump
let phase_margin_deg = min(pm_reference_deg, pm_pump_deg)
let ugf_reference_khz = ac1.ugf_reference/1e3
let ugf_pump_khz = ugf_pump/1e3
echo "pm_reference_deg = $&pm_reference_deg"
echo "ugf_reference_khz = $&ugf_reference_khz"
echo "dc_gain_reference_db = $&dc_gain_reference_db"
echo "pm_pump_deg = $&pm_pump_deg"
echo "ugf_pump_khz = $&ugf_pump_khz"
echo "dc_gain_pump_db = $&dc_gain_pump_db"
echo "phase_margin_deg = $&phase_margin_deg"
save v(vbp_step) v(vpump_step)
tran 50n 60u
meas tran vbp_before avg v(vbp_step) from=15u to=20u
meas tran vbp_after avg v(vbp_step) from=55u to=60u
meas tran vbp_max max v(vbp_step) from=20u to=60u
meas tran vbp_min min v(vbp_step) from=20u to=60u
meas tran vpump_before avg v(vpump_step) from=15u to=20u
meas tran vpump_after avg v(vpump_step) from=55u to=60u
meas tran vpump_max max v(vpump_step) from=20u to=60u
let vbp_step_v = vbp_after-vbp_before
let vpump_step_v = vpump_after-vpump_before
let vbp_peak = vbp_max-vbp_after
if vbp_step_v < 0
  let vbp_peak = vbp_after-vbp_min
end
let overshoot_vbp_pct = 100*vbp_peak/abs(vbp_step_v)
let overshoot_vpump_pct = 100*(vpump_max-vpump_after)/abs(vpump_step_v)
let step_overshoot_pct = max(overshoot_vbp_pct, overshoot_vpump_pct)
echo "overshoot_vbp_pct = $&overshoot_vbp_pct"
echo "overshoot_vpump_pct = $&overshoot_vpump_pct"
echo "step_overshoot_pct = $&step_overshoot_pct"
rusage time
.endc
.end
