.include zamtic_analog.sp
.include zamtic_ctrl.sp

.subckt zamtic_channel vdd vss clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn ready cm0 cm1 cm2 cm3

xanalog vdd vss clk en code0 code1 code2 code3 code4 cm0 cm1 cm2 cm3 search high take vref inp inn outp outn rst zamtic_analog
xlogic clk en rst trim0 trim1 trim2 trim3 trim4 high take code0 code1 code2 code3 code4 cm0 cm1 cm2 cm3 search ready vdd vss zamtic_ctrl

* estimated wire loads from the logic to the trim array and the phase generator, about 0.1 fF/um
cwcode0 code0 vss 15f
cwcode1 code1 vss 15f
cwcode2 code2 vss 15f
cwcode3 code3 vss 15f
cwcode4 code4 vss 15f
cwcm0 cm0 vss 15f
cwcm1 cm1 vss 15f
cwcm2 cm2 vss 15f
cwcm3 cm3 vss 15f
cwsearch search vss 15f
cwhigh high vss 10f
cwtake take vss 10f
cwrst rst vss 20f
cwclk clk vss 20f
cwen en vss 20f
cwready ready vss 10f
.ends zamtic_channel
