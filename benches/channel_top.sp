* channel top with the control logic; the trim sources drive the trim pins
xchannel vdd 0 clk en trim0 trim1 trim2 trim3 trim4 vref inp inn outp outn ready cm0 cm1 cm2 cm3 zamtic_channel
* inputs of the next logic stage
cready ready 0 5f
ccm0 cm0 0 5f
ccm1 cm1 0 5f
ccm2 cm2 0 5f
ccm3 cm3 0 5f

* the kit's cells have no junction areas, so their inner nodes hold under 1 fC; at the default
* charge tolerance of 10 fC ngspice stepped over their switching and the flip-flops took wrong
* states, and the trapezoid rule rang on those nodes until the latches flipped; at 0.1 fC the
* sampled input of one level also read the same within 3 uV at tt, where it spread by 24 uV at 1 fC,
* but the first sample after a step at ss_cold with the schematic core still took 0.41 mV, which
* 0.01 fC removes
.option method=gear chgtol=1e-17

.include edges.sp
