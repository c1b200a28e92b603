.include zamtic_clkgen.sp
.include zamtic_core.sp
.include zamtic_shift.sp
.include zamtic_trimdac.sp
.include zamtic_bias.sp
.include zamtic_cmp.sp

.subckt zamtic_analog vdd vss clk en code0 code1 code2 code3 code4 cm0 cm1 cm2 cm3 search high take vref inp inn outp outn rst

xclock vdd vss clk en p1 p1b p2 pref prefb p2d p2db rst go zamtic_clkgen
xcore vdd vss inp inn gp gn p1 p1b p2db rst vpump vbp outp outn zamtic_core
xshift vdd vss vref vpump gp gn pref prefb p2 cm0 cm1 cm2 cm3 zamtic_shift
xtrim vdd vss vref gp gn p1b rst pref prefb p2 code0 code1 code2 code3 code4 zamtic_trimdac
xbias vdd vss vref en vbp vpump level zamtic_bias
xcmp vdd vss clk search outp outn vbp level high go take zamtic_cmp

* estimated wire loads between the blocks; the drawn core's own nets carry its extracted wiring
cwvref vref vss 60f
cwp2 p2 vss 60f
cwpref pref vss 40f
cwprefb prefb vss 40f
cwp2d p2d vss 20f
cwgo go vss 20f
cwlevel level vss 20f
.ends zamtic_analog
