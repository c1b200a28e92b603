.include zamtic_clkgen.sp
.include zamtic_core.sp
.include zamtic_shift.sp
.include zamtic_trimdac.sp
.include zamtic_bias.sp

.subckt zamtic_analog vdd vss clk en code0 code1 code2 code3 code4 vref inp inn outp outn rst

xclock vdd vss clk en p1 p1b p2 pref prefb p2d p2db rst zamtic_clkgen
xcore vdd vss inp inn gp gn p1 p1b p2db rst vpump vbp outp outn zamtic_core
xshift vdd vss vref gp gn pref prefb p2 zamtic_shift
xtrim vdd vss vref gp gn p1b rst pref prefb p2 code0 code1 code2 code3 code4 zamtic_trimdac
xbias vdd vss vref en vbp vpump level zamtic_bias

* estimated wire loads between the blocks; the drawn core's own nets carry its extracted wiring
cwvref vref vss 60f
cwp2 p2 vss 60f
cwpref pref vss 40f
cwprefb prefb vss 40f
cwp2d p2d vss 20f
.ends zamtic_analog
