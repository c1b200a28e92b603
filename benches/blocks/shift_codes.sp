Zamtic channel at every common-mode code: output and gate common mode, gain and headroom
.include ../../spice/zamtic_clkgen.sp
.include ../../spice/zamtic_core.sp
.include ../../spice/zamtic_shift.sp
.include ../../spice/zamtic_trimdac.sp
.include ../../spice/zamtic_bias.sp
.include ../sensor.sp
.param vdd=1.8 period=4u excitation=3.05 full=0.15 code_at=150n first=2
.csparam period={period}
.csparam first={first}

* the floating inputs and gates keep their charge to 1e-17 C, as in the transfer bench
.option method=gear chgtol=1e-17

* supply, clock, enable and reference
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclock clocksource clk 1k
venable enablesource 0 {vdd}
renable enablesource en 1k
vreference referencesource 0 0.9
rreference referencesource vref 1k

* trim code 16
vtrim0 trimsource0 0 0
rtrim0 trimsource0 t0 1k
vtrim1 trimsource1 0 0
rtrim1 trimsource1 t1 1k
vtrim2 trimsource2 0 0
rtrim2 trimsource2 t2 1k
vtrim3 trimsource3 0 0
rtrim3 trimsource3 t3 1k
vtrim4 trimsource4 0 {vdd}
rtrim4 trimsource4 t4 1k

* common-mode code k in cycles first + 2k and first + 2k + 1, then code 0 again in two more
* cycles, reached from 15; each bit changes 150 ns into a sample phase, while rst holds, behind
* 1 kOhm and 100 fF as a register output
vcode0 codesource0 0 pulse(0 {vdd} {(first+2)*period+code_at} 3n 3n {2*period-3n} {4*period})
rcode0 codesource0 cm0 1k
ccode0 cm0 0 100f
vcode1 codesource1 0 pulse(0 {vdd} {(first+4)*period+code_at} 3n 3n {4*period-3n} {8*period})
rcode1 codesource1 cm1 1k
ccode1 cm1 0 100f
vcode2 codesource2 0 pulse(0 {vdd} {(first+8)*period+code_at} 3n 3n {8*period-3n} {16*period})
rcode2 codesource2 cm2 1k
ccode2 cm2 0 100f
vcode3 codesource3 0 pulse(0 {vdd} {(first+16)*period+code_at} 3n 3n {16*period-3n} {32*period})
rcode3 codesource3 cm3 1k
ccode3 cm3 0 100f

* sensor, full scale up in even cycles and down in odd ones, stepped while rst holds
vexcite excitation 0 pulse(0 {excitation} 0.6u 200n 200n 2.2u {period})
vpressure pressure 0 pulse({-full} {full} {2*period-0.6u} 100n 100n {period-100n} {2*period})
xsensor excitation pressure inp inn zamtic_sensor

* the channel without its logic and comparator
* go tied high, since no comparator acts
xclock vdd 0 clk en p1 p1b p2 pref prefb p2d p2db rst vdd zamtic_clkgen
xcore vdd 0 inp inn gp gn p1 p1b p2db rst vpump vbp outp outn zamtic_core
xshift vdd 0 vref vpump gp gn pref prefb p2 cm0 cm1 cm2 cm3 zamtic_shift
xtrim vdd 0 vref gp gn p1b rst pref prefb p2 t0 t1 t2 t3 t4 zamtic_trimdac
xbias vdd 0 vref en vbp vpump level zamtic_bias

* wire loads as on the analog top
cwvref vref 0 60f
cwp2 p2 0 60f
cwpref pref 0 40f
cwprefb prefb 0 40f
cwp2d p2d 0 20f
cwlevel level 0 20f
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(inp) v(inn) v(gp) v(gn) v(outp) v(outn) v(vpump) v(vbp) v(vdd)
let stop = (first + 34)*period
tran 5n $&stop
rusage time

let codes = 16
let supply = v(vdd)[length(v(vdd)) - 1]
let out_cm = vector(16)
let out_cm_first = vector(16)
let gate_cm = vector(16)
let gains = vector(16)
let headroom = vector(16)
let pump = vector(16)

let code = 0
while code < codes
  let cycle_a = first + 2*code
  let cycle_b = cycle_a + 1

  * inputs just before the sampling edge, gates and outputs at the end of the amplify phase
  let tin_a = cycle_a*period + period/2 - 10n
  let tout_a = cycle_b*period - 10n
  let tin_b = cycle_b*period + period/2 - 10n
  let tout_b = (cycle_b + 1)*period - 10n
  meas tran inp_a find v(inp) at=$&tin_a
  meas tran inn_a find v(inn) at=$&tin_a
  meas tran outp_a find v(outp) at=$&tout_a
  meas tran outn_a find v(outn) at=$&tout_a
  meas tran inp_b find v(inp) at=$&tin_b
  meas tran inn_b find v(inn) at=$&tin_b
  meas tran outp_b find v(outp) at=$&tout_b
  meas tran outn_b find v(outn) at=$&tout_b
  meas tran gp_b find v(gp) at=$&tout_b
  meas tran gn_b find v(gn) at=$&tout_b
  meas tran vpump_b find v(vpump) at=$&tin_b

  * gain from the two full-scale cycles, common mode from the second, headroom from both
  let gains[code] = (outp_a - outn_a - outp_b + outn_b)/(inp_a - inn_a - inp_b + inn_b)
  let out_cm[code] = (outp_b + outn_b)/2
  let out_cm_first[code] = (outp_a + outn_a)/2
  let gate_cm[code] = (gp_b + gn_b)/2
  let highest = outp_a
  if outn_a > highest
    let highest = outn_a
  end
  if outp_b > highest
    let highest = outp_b
  end
  if outn_b > highest
    let highest = outn_b
  end
  let headroom[code] = supply - highest
  let pump[code] = vpump_b
  let code = code + 1
end

* code 0 again, reached from 15
let tout = (first + 34)*period - 10n
meas tran late_p find v(outp) at=$&tout
meas tran late_n find v(outn) at=$&tout
let return_error_mv = 1000*((late_p + late_n)/2 - out_cm[0])

let code = 0
while code < codes
  let value = out_cm[code]
  echo "out_cm_v_code_$&code = $&value"
  let value = gate_cm[code]
  echo "gate_cm_v_code_$&code = $&value"
  let value = gains[code]
  echo "gain_code_$&code = $&value"
  let value = headroom[code]
  echo "headroom_v_code_$&code = $&value"
  let value = pump[code]
  echo "vpump_v_code_$&code = $&value"
  let code = code + 1
end

* steps of the output common mode, and the first cycle at each code against the second
let steps = 1000*(out_cm[0,14] - out_cm[1,15])
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let reach_v = out_cm[0] - out_cm[15]
let gain_min = vecmin(gains)
let gain_max = vecmax(gains)
let first_cycle_error_mv = 1000*vecmax(abs(out_cm_first - out_cm))
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "reach_v = $&reach_v"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "first_cycle_error_mv = $&first_cycle_error_mv"
echo "return_error_mv = $&return_error_mv"
.endc
.end
