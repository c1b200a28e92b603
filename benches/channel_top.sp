* channel top with the control logic; the trim sources drive the trim pins
xchannel vdd 0 clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn ready zamtic_channel
* input of the next logic stage
cready ready 0 5f

* the kit's cells have no junction areas, so their inner nodes hold under 1 fC; at the default
* charge tolerance of 10 fC ngspice stepped over their switching and the flip-flops took wrong
* states, and the trapezoid rule rang on those nodes until the latches flipped; at 0.1 fC the
* sampled input of one level also read the same within 3 uV at tt, where it spread by 24 uV at 1 fC,
* but the first sample after a step at ss_cold with the schematic core still took 0.41 mV, which
* 0.01 fC removes
.option method=gear chgtol=1e-17

* time points every 0.25 ns through each clk edge and 2 ns past it, so that ngspice steps through
* the kit's flip-flops as they switch; with only the clock source's corners both Gear and the
* trapezoid rule stepped over the switching in one step, and the ready counter missed or doubled
* counts; the source drives nothing
vedges edges 0 pwl(0 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0 3.25n 0
+ 3.5n 0 3.75n 0 4n 0 4.25n 0 4.5n 0 4.75n 0 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0 6.25n 0 6.5n 0
+ 6.75n 0 7n 0 {period/2+0n} 0 {period/2+0.25n} 0 {period/2+0.5n} 0 {period/2+0.75n} 0
+ {period/2+1n} 0 {period/2+1.25n} 0 {period/2+1.5n} 0 {period/2+1.75n} 0 {period/2+2n} 0
+ {period/2+2.25n} 0 {period/2+2.5n} 0 {period/2+2.75n} 0 {period/2+3n} 0 {period/2+3.25n} 0
+ {period/2+3.5n} 0 {period/2+3.75n} 0 {period/2+4n} 0 {period/2+4.25n} 0 {period/2+4.5n} 0
+ {period/2+4.75n} 0 {period/2+5n} 0 {period/2+5.25n} 0 {period/2+5.5n} 0 {period/2+5.75n} 0
+ {period/2+6n} 0 {period/2+6.25n} 0 {period/2+6.5n} 0 {period/2+6.75n} 0 {period/2+7n} 0
+ {period} 0) r=0
redges edges 0 1meg
