zamtic_shift block bench: gate capacitance in both phases and moved charge at every common-mode code
.include ../../spice/zamtic_clkgen.sp
.include ../../spice/zamtic_shift.sp
.param vdd=1.8 period=4u code_at=150n reference_cap=200f
.csparam period={period}
.csparam half={vdd/2}
.csparam code_at={code_at}
.csparam reference_cap={reference_cap}

* the probe steps are read as small differences of the held gates
.option method=gear

* supply, clock, enable and reference
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclock clocksource clk 1k
venable enablesource 0 {vdd}
renable enablesource en 1k
vreference referencesource 0 0.9
rreference referencesource vref 1k

* vpump at its regulated level, stiff as the bias block's 100 pF decoupling
vpumping pumpsource 0 1.2
rpumping pumpsource vpump 100
cpumping vpump 0 100p

* common-mode code k in cycle k + 1, after a cycle at code 0
* each bit changes 150 ns into a sample phase, while rst holds; behind 1 kOhm and 100 fF as a
* register output
vcode0 codesource0 0 pulse(0 {vdd} {2*period+code_at} 3n 3n {period-3n} {2*period})
rcode0 codesource0 cm0 1k
ccode0 cm0 0 100f
vcode1 codesource1 0 pulse(0 {vdd} {3*period+code_at} 3n 3n {2*period-3n} {4*period})
rcode1 codesource1 cm1 1k
ccode1 cm1 0 100f
vcode2 codesource2 0 pulse(0 {vdd} {5*period+code_at} 3n 3n {4*period-3n} {8*period})
rcode2 codesource2 cm2 1k
ccode2 cm2 0 100f
vcode3 codesource3 0 pulse(0 {vdd} {9*period+code_at} 3n 3n {8*period-3n} {16*period})
rcode3 codesource3 cm3 1k
ccode3 cm3 0 100f

* capacitive probe
* 200 fF from each gate to a 1 V level that drops to 0 from 1.1 to 1.5 us in the sample phase and
* from 3.0 to 3.4 us in the amplify phase. A gate of capacitance C moves by
* reference_cap / (reference_cap + C) of the drop and comes back.
* 10 GOhm to 0.9 V gives each gate its DC level; it has no junction, so it may float anywhere.
vprobesample probemiddle 0 pulse(1 0 1.1u 3n 3n 0.4u {period})
vprobeamplify probe probemiddle pulse(0 -1 3.0u 3n 3n 0.4u {period})
rprobep probe probe_p 1k
cprobep probe_p gate_p {reference_cap}
rproben probe probe_n 1k
cproben probe_n gate_n {reference_cap}
vgatelevel gatelevel 0 0.9
rgatep gatelevel gate_p 10g
rgaten gatelevel gate_n 10g

* level shift and phase generator
* go tied high, since no comparator acts
xclock vdd 0 clk en p1 p1b p2 pref prefb p2d p2db rst vdd zamtic_clkgen
xshift vdd 0 vref vpump gate_p gate_n pref prefb p2 cm0 cm1 cm2 cm3 zamtic_shift

* wire loads between the blocks, as the trim array's bench takes them
cwvref vref 0 60f
cwp2 p2 0 60f
cwpref pref 0 40f
cwprefb prefb 0 40f
cwp2d p2d 0 20f
cwp1 p1 0 20f
cwp1b p1b 0 20f
cwp2db p2db 0 30f
cwrst rst 0 15f

.control
save v(gate_p) v(gate_n) v(probe) v(rst)
tran 5n 68u
rusage time

let codes = 16
let sample_p = vector(16)
let sample_n = vector(16)
let amplify_p = vector(16)
let amplify_n = vector(16)
let charge = vector(16)
let code_margin = vector(16)

let code = 0
while code < codes
  let start = (code + 1)*period

  * rst must still hold when the code moves
  let from = start + 10n
  let until = start + 1u
  meas tran release when v(rst)=$&half fall=1 from=$&from to=$&until
  let code_margin[code] = release - start - code_at

  * probe in the sample phase; its drop and return are taken with opposite signs, so a slow
  * drift of the gate cancels
  let t4 = start + 1.09u
  let t5 = start + 1.49u
  let t6 = start + 1.89u
  meas tran probe4 find v(probe) at=$&t4
  meas tran probe5 find v(probe) at=$&t5
  meas tran probe6 find v(probe) at=$&t6
  meas tran gp4 find v(gate_p) at=$&t4
  meas tran gp5 find v(gate_p) at=$&t5
  meas tran gp6 find v(gate_p) at=$&t6
  meas tran gn4 find v(gate_n) at=$&t4
  meas tran gn5 find v(gate_n) at=$&t5
  meas tran gn6 find v(gate_n) at=$&t6
  let drop = probe6 - 2*probe5 + probe4
  let sample_p[code] = reference_cap*(drop/(gp6 - 2*gp5 + gp4) - 1)
  let sample_n[code] = reference_cap*(drop/(gn6 - 2*gn5 + gn4) - 1)

  * probe in the amplify phase
  let t1 = start + 2.99u
  let t2 = start + 3.39u
  let t3 = start + 3.79u
  meas tran probe1 find v(probe) at=$&t1
  meas tran probe2 find v(probe) at=$&t2
  meas tran probe3 find v(probe) at=$&t3
  meas tran gp1 find v(gate_p) at=$&t1
  meas tran gp2 find v(gate_p) at=$&t2
  meas tran gp3 find v(gate_p) at=$&t3
  meas tran gn1 find v(gate_n) at=$&t1
  meas tran gn2 find v(gate_n) at=$&t2
  meas tran gn3 find v(gate_n) at=$&t3
  let drop = probe3 - 2*probe2 + probe1
  let amplify_p[code] = reference_cap*(drop/(gp3 - 2*gp2 + gp1) - 1)
  let amplify_n[code] = reference_cap*(drop/(gn3 - 2*gn2 + gn1) - 1)

  * charge that the amplify edge takes from each gate, the mean of the two sides
  let charge_p = (gp6 - gp1)*(amplify_p[code] + reference_cap)
  let charge_n = (gn6 - gn1)*(amplify_n[code] + reference_cap)
  let charge[code] = (charge_p + charge_n)/2
  let code = code + 1
end

let code = 0
while code < codes
  let value = 1e15*sample_p[code]
  echo "gate_sample_p_ff_$&code = $&value"
  let value = 1e15*sample_n[code]
  echo "gate_sample_n_ff_$&code = $&value"
  let value = 1e15*amplify_p[code]
  echo "gate_amplify_p_ff_$&code = $&value"
  let value = 1e15*amplify_n[code]
  echo "gate_amplify_n_ff_$&code = $&value"
  let value = 1e15*charge[code]
  echo "shift_charge_fc_$&code = $&value"
  let code = code + 1
end

* spread over the codes at each gate in each phase
let spreads = vector(4)
let spreads[0] = vecmax(sample_p) - vecmin(sample_p)
let spreads[1] = vecmax(sample_n) - vecmin(sample_n)
let spreads[2] = vecmax(amplify_p) - vecmin(amplify_p)
let spreads[3] = vecmax(amplify_n) - vecmin(amplify_n)
let gate_spread_ff = 1e15*vecmax(spreads)
let gate_sample_ff = 1e15*(mean(sample_p) + mean(sample_n))/2
let gate_amplify_ff = 1e15*(mean(amplify_p) + mean(amplify_n))/2
echo "gate_spread_ff = $&gate_spread_ff"
echo "gate_sample_ff = $&gate_sample_ff"
echo "gate_amplify_ff = $&gate_amplify_ff"

* moved charge from code to code; one step is a unit moved 1.2 V more
let steps = 1e15*(charge[1,15] - charge[0,14])
let step_min_fc = vecmin(steps)
let step_max_fc = vecmax(steps)
let reach_fc = 1e15*(charge[15] - charge[0])
echo "step_min_fc = $&step_min_fc"
echo "step_max_fc = $&step_max_fc"
echo "reach_fc = $&reach_fc"

* time from each code edge to the release of rst
let code_margin_ns = 1e9*vecmin(code_margin)
echo "code_margin_ns = $&code_margin_ns"
.endc
.end
