.subckt zamtic_shift vdd vss vref gp gn pref prefb p2

* shift capacitors
* 1.47 pF, with the trim array, brings the held gate to about 0.8 V at tt
xcp gp bottomp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcn gn bottomn sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* bottom plates to vref
* lvt transmission gate, about 2.3 kOhm at 0.9 V at ss, 1.62 V, 0 C, where a plain one is
* over 100 kOhm; the plates must settle from the kick of the input reset before it releases
xrnp bottomp pref vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpp bottomp prefb vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xrnn bottomn pref vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpn bottomn prefb vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* bottom plates to vss
* 1 um settles 1.5 pF in a few ns, well inside the 20 ns before the pump lifts
xgp bottomp p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn bottomn p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zamtic_shift
