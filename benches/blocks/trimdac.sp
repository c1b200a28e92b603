zamtic_trimdac block bench on the core: input-referred offset at every code
.include ../../spice/zamtic_clkgen.sp
.include ../../spice/zamtic_core.sp
.include ../../spice/zamtic_shift.sp
.include ../../spice/zamtic_trimdac.sp
.include ../stimulus.sp
.param vdd=1.8 full=0.15

* at the default reltol the readings scatter by about 0.05 mV from code to code
.option reltol=1e-4

* the channel without its bias block; vbp and vpump at the levels that the bias sets at 1.8 V
.subckt channel_unbiased vdd vss clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn
xclock vdd vss clk en p1 p1b p2 pref prefb p2d p2db rst zamtic_clkgen
xcore vdd vss inp inn gp gn p1 p1b p2db rst vpump vbp outp outn zamtic_core
xshift vdd vss vref gp gn pref prefb p2 zamtic_shift
xtrim vdd vss vref gp gn p1b rst pref prefb p2 trim0 trim1 trim2 trim3 trim4 zamtic_trimdac
vbias bias_source vss 0.764
rbias bias_source vbp 10k
cbias vbp vss 2p
vpumping pump_source vss 1.2
rpumping pump_source vpump 100
cpumping vpump vss 20p
cwgp gp vss 15f
cwgn gn vss 15f
cwp2 p2 vss 60f
cwpref pref vss 40f
cwprefb prefb vss 40f
cwp1 p1 vss 20f
cwp1b p1b vss 20f
cwp2d p2d vss 20f
cwp2db p2db vss 30f
cwrst rst vss 15f
.ends channel_unbiased
xchannel vdd 0 clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn channel_unbiased

* pressure: half scale in cycle 3 for the gain
vpressure pressure 0 pwl(0 0 11.4u 0 11.5u {full/2} 15.4u {full/2} 15.5u 0)

* one code a cycle from cycle 4, set 1 us into its sample phase as the trim search does
.control
save v(inp) v(inn) v(outp) v(outn) v(vdd) i(vreference)
let period = 4u
let first = 4
let cycle = first
while cycle < first + 32
  let pause = cycle*period + 1u
  stop when time = $&pause
  let cycle = cycle + 1
end
tran 5n 144u

* mid-scale offset and gain from cycles 2 and 3
let offsets = vector(32)
let cycle = 2
while cycle < 4
  let tin = cycle*period + period/2 - 10n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  if cycle = 2
    let vin_mid = vinp - vinn
    let vout_mid = voutp - voutn
  else
    let gain = (voutp - voutn - vout_mid)/(vinp - vinn - vin_mid)
  end
  let cycle = cycle + 1
end
let supply = v(vdd)[length(v(vdd)) - 1]

* input-referred offset at each code
let code = 0
while code < 32
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*(floor(code/8) - 2*floor(code/16))
  let bit4 = supply*floor(code/16)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  resume
  let cycle = first + code
  let tin = cycle*period + period/2 - 10n
  let tout = (cycle + 1)*period - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let offsets[code] = 1000*((voutp - voutn)/gain - (vinp - vinn))
  let value = offsets[code]
  echo "offset_mv_$&code = $&value"
  let code = code + 1
end

* step over the whole range, DNL, span from mid-scale, and the charge drawn from the vref
* source per cycle with the level shift included
let middle = 1000*(vout_mid/gain - vin_mid)
let step_mv = (offsets[31] - offsets[0])/31
let dnl = abs((offsets[1,31] - offsets[0,30])/step_mv - 1)
let dnl_lsb_max = vecmax(dnl)
let span_low_mv = offsets[0] - middle
let span_high_mv = offsets[31] - middle
let zero_mv = offsets[16] - middle
let tstart = 20*period
let tstop = 36*period
meas tran vref_charge integ i(vreference) from=$&tstart to=$&tstop
let vref_charge_pc = -1e12*vref_charge/16
echo "gain = $&gain"
echo "step_mv = $&step_mv"
echo "dnl_lsb_max = $&dnl_lsb_max"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "zero_mv = $&zero_mv"
echo "vref_charge_pc = $&vref_charge_pc"
.endc
.end
