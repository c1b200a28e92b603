zamtic_trimdac block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/zamtic_trimdac.sp
.param vdd=1.8
.csparam supply_level={vdd}

.subckt inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends inverter

vsupply vdd 0 {vdd}
vreference vref_source 0 0.9
rreference vref_source vref 1k
vprecharge precharge_source 0 0.7
rprecharge precharge_source precharge 1k

* code pins, static
vt0 t0_source 0 0
vt1 t1_source 0 0
vt2 t2_source 0 0
vt3 t3_source 0 0
vt4 t4_source 0 0
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k

* phases: sample 0 to 1.97 us, amplify from 2.0 us, 4 us cycle
vsample sample_source 0 pulse(0 {vdd} 10n 5n 5n 1.955u 4u)
vamplify amplify_source 0 pulse(0 {vdd} 2u 5n 5n 1.955u 4u)
rsample sample_source sample 100
ramplify amplify_source amplify 100
xi1 sample prefb vdd 0 inverter
xi2 prefb pref vdd 0 inverter
xi3 amplify p2db vdd 0 inverter
xi4 p2db p2d vdd 0 inverter

xdac vdd 0 vref gp gn pref prefb p2d t0 t1 t2 t3 t4 zamtic_trimdac

* rest of the held gates, 1.9 pF each, precharged to 0.7 V in the sample phase
xloadp gp 0 sky130_fd_pr__cap_mim_m3_1 w=30.7 l=30.7
xloadn gn 0 sky130_fd_pr__cap_mim_m3_1 w=30.7 l=30.7
xpnp gp pref precharge 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppp gp prefb precharge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnn gn pref precharge 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppn gn prefb precharge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(gp) v(gn) v(xdac.vtrim) i(vreference)

.control
* code pins set by alter, not alterparam and reset, so that one mismatch draw serves every code
* second cycle: p2d rises at 6.0 us, read 1.9 us later
setplot const
let diff = vector(32)
let vtrim_error = vector(32)
let vtrim = 0
let idivider = 0
let code = 0
while const.code < 32
  let weight = 1
  foreach source vt0 vt1 vt2 vt3 vt4
    let level = supply_level*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter $source dc = $&level
    let weight = 2*weight
  end
  tran 1n 8u 0 5n
  meas tran vgp find v(gp) at=7.9u
  meas tran vgn find v(gn) at=7.9u
  meas tran vtrim_settled find v(xdac.vtrim) at=5.99u
  meas tran vtrim_late find v(xdac.vtrim) at=7.5u
  meas tran idivider find i(vreference) at=7.9u
  let const.diff[const.code] = 1000*(vgp - vgn)
  let const.vtrim_error[const.code] = 1000*(vtrim_late - vtrim_settled)
  let const.vtrim = vtrim_settled
  let const.idivider = -1e6*idivider
  let value = const.diff[const.code]
  echo "diff_mv_$&const.code = $&value"
  let const.code = const.code + 1
  setplot const
  destroy all
end
setplot const
let step_mv = (diff[31] - diff[0])/31
let dnl = abs((diff[1,31] - diff[0,30])/step_mv - 1)
let dnl_lsb_max = vecmax(dnl)
let span_low_mv = diff[0]
let span_high_mv = diff[31]
let vtrim_v = vtrim
let vtrim_error_mv = vecmax(abs(vtrim_error))
let idivider_ua = idivider
echo "step_mv = $&step_mv"
echo "dnl_lsb_max = $&dnl_lsb_max"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "vtrim_v = $&vtrim_v"
echo "vtrim_error_mv = $&vtrim_error_mv"
echo "idivider_ua = $&idivider_ua"
.endc
.end
