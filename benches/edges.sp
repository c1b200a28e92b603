* time points every 0.25 ns through each clk edge and 2 ns past it, so that ngspice steps through
* the kit's flip-flops and the comparator's latch as they switch; with only the clock source's
* corners both Gear and the trapezoid rule stepped over the switching in one step, the ready
* counter missed or doubled counts, and the latch sat at its balance point through a whole strobe;
* the source drives nothing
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
