.include zamtic_analog.sp
.include zamtic_ctrl.sp

.subckt zamtic_channel vdd vss clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn ready

xanalog vdd vss clk en code0 code1 code2 code3 code4 vref inp inn outp outn rst zamtic_analog
xlogic clk en rst trim0 trim1 trim2 trim3 trim4 code0 code1 code2 code3 code4 ready vdd vss zamtic_ctrl

* estimated wire loads from the logic to the trim array and the phase generator, about 0.1 fF/um
cwcode0 code0 vss 15f
cwcode1 code1 vss 15f
cwcode2 code2 vss 15f
cwcode3 code3 vss 15f
cwcode4 code4 vss 15f
cwrst rst vss 20f
cwclk clk vss 20f
cwen en vss 20f
cwready ready vss 10f
.ends zamtic_channel
