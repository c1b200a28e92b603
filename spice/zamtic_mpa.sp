.subckt zamtic_mpa vdd vss inp inn gp gn p1 p1b p2db rst vpump

* parametric capacitors
* 26 fingers of 5 x 4 um, 520 um2 a side, set the held gain near 2.06 with the 2.2 pF of
* shift capacitor, trim array and wiring on each gate
xcp pumpp gp pumpp vss sky130_fd_pr__nfet_01v8 w=130 l=4 nf=26 ad=20.3 as=20.3 pd=156 ps=156
xcn pumpn gn pumpn vss sky130_fd_pr__nfet_01v8 w=130 l=4 nf=26 ad=20.3 as=20.3 pd=156 ps=156

* pump drivers
* 4 um pull-up moves the inversion charge out in a few ns; its well sits at vpump
* 2 um pull-down has the pump node back at vss before the bottom plates return
xpup pumpp p2db vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp pumpp p2db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpun pumpn p2db vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn pumpn p2db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switches
* about 2 kOhm at 0.9 V, small beside the sensor's 10 kOhm series resistance
xsnp inp p1 gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp inp p1b gp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn inn p1 gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspn inn p1b gn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-size dummies
* each takes back half the channel charge of its switch at the sampling edge
xdnp gp p1b gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpp gp p1 gp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnn gn p1b gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpn gn p1 gn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input reset
* clears the sensor node and, through the closed input switch, the gate
* 1 um brings the 8 pF node to vss well inside the 250 ns reset
xrp inp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn inn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zamtic_mpa
