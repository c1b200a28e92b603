zamtic_cmp block check
.include ../../spice/zamtic_bias.sp
.include ../../spice/zamtic_cmp.sp
.param vdd=1.8
.param waves=0
.csparam waves={waves}

vsupply supply 0 {vdd}
vcomparatorsupply supply vdd_cmp 0
vloadsupply supply vdd_load 0
venable enable_source 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable_source en 1k
vreference vref_source 0 0.9
rreference vref_source vref 1k

xbias supply 0 vref en vbp vpump level zamtic_bias

* the intended threshold: a copy of one core follower, its gate at level, loaded as the followers
xreferencesource threshold_reference vbp supply supply sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=4.35 as=4.35 pd=31.7 ps=31.7
xreferencefollower 0 level threshold_reference threshold_reference sky130_fd_pr__pfet_01v8_lvt w=168 l=0.5 nf=24 ad=26.4 as=26.4 pd=190 ps=190
creference threshold_reference 0 1p

* clk rises at 4 us and every 4 us after
vclock clock_source 0 pulse(0 {vdd} 4u 5n 5n 1.995u 4u)
rclock clock_source clk 1k

* search rises 0.4 us after the clk rise at 40 us and falls 0.4 us after the one at 280 us
vsearch search_source 0 pwl(0 0 40.4u 0 40.402u {vdd} 280.4u {vdd} 280.402u 0)
rsearch search_source search 1k

* outputs as the followers drive them: the common mode ramps by 4 mV a cycle from 40 mV under
* the intended threshold, 20 strobes a ramp, first with no differential, then +0.3 V, then -0.3 V
* each ramp restarts 0.5 us after a clk rise, so that every strobe sees a settled level
vramp ramp 0 pwl(0 -41.75m 40.5u -41.75m 120.5u 38.25m 120.51u -41.75m 200.5u 38.25m 200.51u -41.75m 280.5u 38.25m)
vdifference difference 0 pwl(0 0 120.5u 0 120.51u 0.3 200.5u 0.3 200.51u -0.3)
bp p_source 0 v = v(threshold_reference) + v(ramp) + 0.5*v(difference)
bn n_source 0 v = v(threshold_reference) + v(ramp) - 0.5*v(difference)
rp p_source outp 30k
rn n_source outn 30k
cp outp 0 1p
cn outn 0 1p

* breakpoints every 0.1 ns from 1.5 to 8.3 ns after each clk rise starts
* with longer steps the integrator held the latch at its balance point for the whole strobe
vguide guide 0 pwl(0 0 1.5n 0 1.6n 1 1.7n 0 1.8n 1 1.9n 0 2.0n 1 2.1n 0 2.2n 1 2.3n 0 2.4n 1 2.5n 0
+ 2.6n 1 2.7n 0 2.8n 1 2.9n 0 3.0n 1 3.1n 0 3.2n 1 3.3n 0 3.4n 1 3.5n 0 3.6n 1 3.7n 0 3.8n 1 3.9n 0
+ 4.0n 1 4.1n 0 4.2n 1 4.3n 0 4.4n 1 4.5n 0 4.6n 1 4.7n 0 4.8n 1 4.9n 0 5.0n 1 5.1n 0 5.2n 1 5.3n 0
+ 5.4n 1 5.5n 0 5.6n 1 5.7n 0 5.8n 1 5.9n 0 6.0n 1 6.1n 0 6.2n 1 6.3n 0 6.4n 1 6.5n 0 6.6n 1 6.7n 0
+ 6.8n 1 6.9n 0 7.0n 1 7.1n 0 7.2n 1 7.3n 0 7.4n 1 7.5n 0 7.6n 1 7.7n 0 7.8n 1 7.9n 0 8.0n 1 8.1n 0
+ 8.2n 1 8.3n 0 4u 0) r=0 td=4u
rguide guide 0 1meg

xdut vdd_cmp 0 clk search outp outn vbp level high go take zamtic_cmp
* the logic's clock buffer
ctake take 0 5f

* next stages: a logic input and wiring on each output
xhighp high_load high vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhighn high_load high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgop go_load go vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgon go_load go 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwirehigh high 0 5f
cwirego go 0 5f

.control
save supply clk search outp outn high go level vbp threshold_reference xdut.threshold xdut.strobe xdut.middle xdut.reference xdut.latchp xdut.latchn xbias.xreplica.replica i(vcomparatorsupply)
tran 1n 300u 0 20n
rusage time
let half = 0.5*v(supply)[0]
let common = 0.5*(v(outp)+v(outn))
let error = common-v(threshold_reference)

* idle current with search low, before the search and after it
meas tran idle_before avg i(vcomparatorsupply) from=20u to=40u
meas tran idle_after avg i(vcomparatorsupply) from=284u to=300u
let idle_na = max(idle_before, idle_after)*1e9
* current while a search runs, over ten whole cycles
meas tran searching avg i(vcomparatorsupply) from=100u to=140u
let search_ua = searching*1e6

* levels while the search runs
meas tran threshold_v avg v(threshold_reference) from=100u to=140u
meas tran level_v avg v(level) from=100u to=140u
meas tran replica_v avg v(xdut.threshold) from=100u to=140u
meas tran bias_replica_v avg v(xbias.xreplica.replica) from=100u to=140u
let vsg_v = threshold_v-level_v
let replica_offset_mv = (replica_v-threshold_v)*1e3

* the search's start and end: the outputs charge the averaging node, the replica's gate is kicked
* on level, and through the replica the bias loop moves vbp
let search_kick_mv = 0
let bias_kick_mv = 0
let edges = vector(2)
let edges[0] = 40.39e-6
let edges[1] = 280.39e-6
let e = 0
while e < 2
  let tedge = edges[e]
  let tsettled = tedge+3.5e-6
  meas tran p_edge find v(outp) at=$&tedge
  meas tran p_max max v(outp) from=$&tedge to=$&tsettled
  meas tran p_min min v(outp) from=$&tedge to=$&tsettled
  let search_kick_mv = max(search_kick_mv, 1e3*max(p_max-p_edge, p_edge-p_min))
  meas tran vbp_edge find v(vbp) at=$&tedge
  meas tran vbp_max max v(vbp) from=$&tedge to=$&tsettled
  meas tran vbp_min min v(vbp) from=$&tedge to=$&tsettled
  meas tran level_edge find v(level) at=$&tedge
  meas tran level_max max v(level) from=$&tedge to=$&tsettled
  meas tran level_min min v(level) from=$&tedge to=$&tsettled
  let bias_kick_mv = max(bias_kick_mv, 1e3*max(max(vbp_max-vbp_edge, vbp_edge-vbp_min), max(level_max-level_edge, level_edge-level_min)))
  let e = e+1
end
* the latch inputs against their sources at the first strobe
meas tran middle_first find v(xdut.middle) at=43.99u
meas tran reference_first find v(xdut.reference) at=43.99u
meas tran common_first find common at=43.99u
meas tran threshold_first find v(xdut.threshold) at=43.99u
let first_settling_mv = 1e3*max(abs(middle_first-common_first), abs(reference_first-threshold_first))

* no strobe before the first armed clk rise or after search falls, and go high while idle
meas tran strobe_before max v(xdut.strobe) from=1u to=43.9u
meas tran strobe_after max v(xdut.strobe) from=282.1u to=300u
meas tran go_before min v(go) from=20u to=42u
meas tran go_after min v(go) from=280.5u to=300u
let sequence_faults = (strobe_before gt half) + (strobe_after gt half) + (go_before lt half) + (go_after lt half)

* each strobe: its decision, go, the common mode against the threshold and the kick on the outputs
let strobes = 60
let decisions = vector(strobes)
let errors = vector(strobes)
let decision_ns = 0
let kick_mv = 0
let reset_kick_mv = 0
let k = 0
while k < strobes
  let tk = 44e-6+4e-6*k
  let tbefore = tk-10e-9
  let tafter = tk+50e-9
  let tdecided = tk+1e-6
  let tkick = tk+300e-9
  let tfall = tk+2e-6
  let treset = tk+2.3e-6
  meas tran cm_error find error at=$&tbefore
  meas tran go_low find v(go) at=$&tbefore
  meas tran go_high find v(go) at=$&tafter
  meas tran decided find v(high) at=$&tdecided
  meas tran clk_rise when v(clk)=$&half rise=1 from=$&tbefore
  meas tran go_rise when v(go)=$&half rise=1 from=$&tbefore
  let errors[k] = cm_error
  let decisions[k] = decided gt half
  if (go_low gt half) or (go_high lt half)
    let sequence_faults = sequence_faults+1
  else
    let decision_ns = max(decision_ns, (go_rise-clk_rise)*1e9)
  end
  meas tran p_before find v(outp) at=$&tbefore
  meas tran n_before find v(outn) at=$&tbefore
  meas tran p_max max v(outp) from=$&tk to=$&tkick
  meas tran p_min min v(outp) from=$&tk to=$&tkick
  meas tran n_max max v(outn) from=$&tk to=$&tkick
  meas tran n_min min v(outn) from=$&tk to=$&tkick
  let kick_mv = max(kick_mv, 1e3*max(max(p_max-p_before, p_before-p_min), max(n_max-n_before, n_before-n_min)))
  meas tran p_reset find v(outp) at=$&tfall
  meas tran n_reset find v(outn) at=$&tfall
  meas tran p_max max v(outp) from=$&tfall to=$&treset
  meas tran p_min min v(outp) from=$&tfall to=$&treset
  meas tran n_max max v(outn) from=$&tfall to=$&treset
  meas tran n_min min v(outn) from=$&tfall to=$&treset
  let reset_kick_mv = max(reset_kick_mv, 1e3*max(max(p_max-p_reset, p_reset-p_min), max(n_max-n_reset, n_reset-n_min)))
  let k = k+1
end

* each ramp: the flip lies between the highest common mode read low and the lowest read high
* its distance from the threshold is the middle of that interval, widened by any overlap
let step = 4e-3
let threshold_error_mv = 0
let flips = vector(3)
let ramp = 0
while ramp < 3
  let low_max = -1
  let high_min = 1
  let k = 20*ramp
  while k < 20*ramp+20
    if decisions[k] gt 0.5
      let high_min = min(high_min, errors[k])
    else
      let low_max = max(low_max, errors[k])
    end
    let k = k+1
  end
  let lower = min(low_max, high_min)
  let upper = max(low_max, high_min)
  let flip_mv = 1e3*0.5*(lower+upper)
  let spread_mv = 1e3*max(0, upper-lower-step)
  let ramp_error_mv = abs(flip_mv)+0.5*spread_mv
  let flips[ramp] = flip_mv
  let threshold_error_mv = max(threshold_error_mv, ramp_error_mv)
  let ramp = ramp+1
end

let flip_zero_mv = flips[0]
let flip_plus_mv = flips[1]
let flip_minus_mv = flips[2]
echo "threshold_error_mv = $&threshold_error_mv"
echo "flip_zero_mv = $&flip_zero_mv"
echo "flip_plus_mv = $&flip_plus_mv"
echo "flip_minus_mv = $&flip_minus_mv"
echo "threshold_v = $&threshold_v"
echo "level_v = $&level_v"
echo "vsg_v = $&vsg_v"
echo "replica_offset_mv = $&replica_offset_mv"
echo "decision_ns = $&decision_ns"
echo "idle_na = $&idle_na"
echo "search_ua = $&search_ua"
echo "kick_mv = $&kick_mv"
echo "reset_kick_mv = $&reset_kick_mv"
echo "sequence_faults = $&sequence_faults"
echo "search_kick_mv = $&search_kick_mv"
echo "bias_kick_mv = $&bias_kick_mv"
echo "first_settling_mv = $&first_settling_mv"

if waves > 0
  wrdata cmp_waves.txt v(clk) v(search) v(outp) v(outn) v(threshold_reference) v(xdut.middle) v(xdut.reference) v(xdut.latchp) v(xdut.latchn) v(high) v(go) v(xdut.strobe) v(vbp) v(level) v(xdut.threshold)
end
.endc
.end
