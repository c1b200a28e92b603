.subckt zamtic_bias_enable vdd vss en en_b
xp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_bias_enable

.subckt zamtic_bias_amplifier vdd vss inp inn out en
* inp on the diode side: out rises with inp
* lvt pair at 0.9 V leaves the tail above 0.1 V at ss, 1.62 V
xinp mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadp mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a tail copied from vbp would close a positive loop through the output; 9 x 200 kOhm give about 0.2 uA
xtailon tail en t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1 t0 t1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr9 t8 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends zamtic_bias_amplifier

.subckt zamtic_bias_replica vdd vss vbp a tap r1 nbias en en_b
* two of the follower current source's four fingers: 1 uA, half a follower
xsource replica vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
* twelve of the follower's 24 fingers, same density and Vsg
xfollower a tap replica replica sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=12 ad=24.4 as=24.4 pd=175 ps=175
* 0.17 pF, under the half of the 1 pF load that the current ratio would give: 0.5 pF puts the
* replica node's pole near the reference loop's crossover and the margin falls to 52 deg
xload replica vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* 9 x 100 kOhm: 1 uA at 0.9 V; the tap two segments down gives the replica input 0.7 V
xr1 a r1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr2 r1 tap vss sky130_fd_pr__res_high_po w=0.35 l=100
xr3 tap r3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr9 r8 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
* about 14 pF, the dominant pole of the reference loop; to vdd so vbp follows supply steps
xcvbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=4 nf=20 m=3 ad=40.6 as=40.6 pd=292 ps=292
* about 0.25 uA for the regulator tail
xnsource nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up: with no current in the resistor, kick pulls vbp down; the long pull-up leaks under 0.1 uA
xkickp kick a kickenable vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkicken kickenable en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkickn kick a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkickoff kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* disabled: vbp to vdd, nbias to vss
xvbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnbiasoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_bias_replica

.subckt zamtic_bias_regulator vdd vss vref feedback vpump nbias en
* feedback on the diode side: the pass current falls as feedback rises
xinp mirror feedback tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xinn gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* 1 um x 0.5 um units, 0.1 uA each: mirror 10, copy 9, gate diode 1, pass 30
* the 9:10 copy leaves the gate diode a tenth of the current, for a gain of 9.5 to the gate
* short units keep the gate capacitance low and the gate pole near 3 MHz
xloadp mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xloadn gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=9 ad=2.61 as=2.61 pd=23.2 ps=23.2
xgate gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass vpump gate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4
* 2 uA, eight copies of the nbias diode
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.6 ps=20.6
xgateoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_bias_regulator

.subckt zamtic_bias_divider vss vpump feedback en_b
* 8 x 75 kOhm, 2 uA; feedback 6/8 of vpump
xr1 vpump r1 vss sky130_fd_pr__res_high_po w=0.35 l=75
xr2 r1 feedback vss sky130_fd_pr__res_high_po w=0.35 l=75
xr3 feedback r3 vss sky130_fd_pr__res_high_po w=0.35 l=75
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=75
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=75
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=75
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=75
xr8 r7 vss vss sky130_fd_pr__res_high_po w=0.35 l=75
* about 100 pF: the two lifts take 3 pC at once; also the dominant pole of the pump loop
xdecouple vss vpump vss vss sky130_fd_pr__nfet_01v8 w=140 l=8 nf=20 m=11 ad=40.6 as=40.6 pd=292 ps=292
xvpumpoff vpump en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zamtic_bias_divider

.subckt zamtic_bias vdd vss vref en vbp vpump level
xenable vdd vss en en_b zamtic_bias_enable
xreference vdd vss a vref vbp en zamtic_bias_amplifier
* level, 8/9 of vref, is the gate of the comparator's threshold follower; a search that holds the
* held gates there leaves the follower current source 0.2 V at full scale at 1.62 V and 0 C
xreplica vdd vss vbp a tap level nbias en en_b zamtic_bias_replica
xregulator vdd vss vref feedback vpump nbias en zamtic_bias_regulator
xdivider vss vpump feedback en_b zamtic_bias_divider
.ends zamtic_bias
