.subckt zamtic_follower vdd vss in out vbp
* 84 um2 for matching; wide for a low Vsg (headroom at ss, 1.62 V), L=1 for a gain of 0.98
xin vss in out out sky130_fd_pr__pfet_01v8_lvt w=84 l=1 nf=12 ad=24.4 as=24.4 pd=175 ps=175
* 6 uA in moderate inversion, Vdsat about 0.09 V; one 5 um finger is 1 uA
xsource out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=64 ps=64
.ends zamtic_follower
