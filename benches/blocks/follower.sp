zamtic_core follower check
.include ../../spice/zamtic_core.sp
.param vdd=1.8
.param vin_cm=0.7
.param vstep=0.3

vsupply vdd 0 {vdd}
vcore vdd core_supply 0

* 1 uA into two fingers of the current source, as the replica, sets 2 uA
ibias vbp 0 1u
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2

* the p follower is driven at its gate, the n one held; switches open, pump at vss
vin src 0 dc {vin_cm} ac 1 pwl(0 {vin_cm} 1u {vin_cm} 1.002u {vin_cm+vstep/2} 3u {vin_cm+vstep/2} 3.002u {vin_cm-vstep/2} 5u {vin_cm-vstep/2})
rsource src in 1k
vheld held_source 0 {vin_cm}
rheld held_source held 1k
vpump vpump 0 1.2
rp1 0 p1 1k
rp1b vdd p1b 1k
rp2db vdd p2db 1k
rrst 0 rst 1k
rinp inp 0 1meg
rinn inn 0 1meg
xcore core_supply 0 inp inn in held p1 p1b p2db rst vpump vbp out outn zamtic_core
cload out 0 1.2p
cloadn outn 0 1p

.control
op
let vgs_in = v(out)-v(in)
let i_in = i(vcore)*1e6/2
echo "vgs_in_v = $&vgs_in"
echo "i_follower_ua = $&i_in"
ac lin 1 1k 1k
let gain_ac = mag(v(out))
echo "gain = $&gain_ac"
dc vin 0.4 1.0 0.01
let vsd_src = v(vdd)-v(out)
meas dc vsd_source_fs find vsd_src at=0.85
echo "vsd_source_fs_v = $&vsd_source_fs"
tran 1n 5u
meas tran out_high avg v(out) from=2.8u to=3u
meas tran out_low avg v(out) from=4.8u to=5u
let error_rise = abs(v(out)-out_high)
let error_fall = abs(v(out)-out_low)
let band = 0.002*abs(out_high-out_low)
meas tran t_rise when error_rise=band cross=last from=1u to=3u
meas tran t_fall when error_fall=band cross=last from=3u to=5u
let settle_rise = (t_rise-1e-6)*1e9
let settle_fall = (t_fall-3e-6)*1e9
let settle = max(settle_rise, settle_fall)
echo "t_settle_rise_ns = $&settle_rise"
echo "t_settle_fall_ns = $&settle_fall"
echo "t_settle_ns = $&settle"
.endc
.end
