* analog top; the trim, common-mode and search sources stand for the logic's registers
xchannel vdd 0 clk en trim0 trim1 trim2 trim3 trim4 cm0 cm1 cm2 cm3 search high take vref inp inn outp outn rst zamtic_analog
.include cm_code.sp
vsearch searchsource 0 0
rsearch searchsource search 1k
csearch search 0 100f
* the logic's inputs
chigh high 0 5f
ctake take 0 5f
