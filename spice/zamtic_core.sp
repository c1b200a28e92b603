.subckt zamtic_core vdd vss inp inn gp gn p1 p1b p2db rst vpump vbp outp outn

* parametric capacitors
* 28 fingers of 5 x 4 um, 560 um2 a side, set the held gain near 2.0 with the shift
* capacitor, trim array and extracted wiring on each gate; 26 left ss_cold at 1.78 with
* the excitation 5% low
xcp pumpp gp pumpp vss sky130_fd_pr__nfet_01v8 w=140 l=4 nf=28 ad=21.8 as=21.8 pd=159 ps=159
xcn pumpn gn pumpn vss sky130_fd_pr__nfet_01v8 w=140 l=4 nf=28 ad=21.8 as=21.8 pd=159 ps=159
* end fingers of the four interleaved rows, all terminals at vss
xcd vss vss vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=7.0 as=7.0 pd=63.4 ps=63.4

* pump drivers
* 4 um pull-up moves the inversion charge out in a few ns; its well sits at vpump
* 2 um pull-down has the pump node back at vss before the bottom plates return
xpup pumpp p2db vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp pumpp p2db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpun pumpn p2db vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn pumpn p2db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switches
* at ss, 1.62 V, 0 C a plain gate is 140 kOhm at 0.9 V; the lvt pfet keeps this one
* under 4 kOhm from 0.6 to 1.2 V, so 6 pF settles to 30 uV in about 250 ns
* the nfet stays standard because an lvt one leaks 0.4 nA off at ff, 70 C
xsnp inp p1 gp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp inp p1b gp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xsnn inn p1 gn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn inn p1b gn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* half-size dummies
* each takes back half the channel charge of its switch at the sampling edge
xdnp gp p1b gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpp gp p1 gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnn gn p1b gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpn gn p1 gn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input reset
* clears the sensor node and, through the closed input switch, the gate
* 1 um brings the 8 pF node to vss well inside the reset
xrp inp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn inn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* followers
* 84 um2 lvt input in its own well, body at source, for matching; 2 uA in 24 fingers of
* 7 x 0.5 um puts Vsg 0.38 V at ss, 1.62 V, 0 C, 0.19 V under the first cut's, which leaves
* the current source its headroom at the sampling instant with the excitation 5% high
xfp vss gp outp outp sky130_fd_pr__pfet_01v8_lvt w=168 l=0.5 nf=24 ad=26.4 as=26.4 pd=190 ps=190
xfn vss gn outn outn sky130_fd_pr__pfet_01v8_lvt w=168 l=0.5 nf=24 ad=26.4 as=26.4 pd=190 ps=190
* end fingers of the four follower groups, each tied to its own group's source and well
xfdp outp outp outp outp sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.4 as=4.4 pd=31.7 ps=31.7
xfdn outn outn outn outn sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.4 as=4.4 pd=31.7 ps=31.7
* 2 uA in weak inversion, Vdsat about 0.1 V; four 5 x 2 um fingers so that the two sides
* interleave in pairs; the replica carries 1 uA in two such fingers
xsp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=4.35 as=4.35 pd=31.7 ps=31.7
xsn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=4.35 as=4.35 pd=31.7 ps=31.7
* end fingers of the shared current-source row, all terminals at vdd
xsd vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
.ends zamtic_core
