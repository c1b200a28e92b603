* analog top; the trim sources stand for the trim register's outputs
xchannel vdd 0 clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn rst zamtic_analog
