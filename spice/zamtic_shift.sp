.subckt zamtic_shift vdd vss vref vpump gp gn pref prefb p2 cm0 cm1 cm2 cm3

* code complements
* minimum size, since the code is static
xin0 cm0b cm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 cm0b cm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1 cm1b cm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 cm1b cm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2 cm2b cm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 cm2b cm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin3 cm3b cm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 cm3b cm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* down rails
* A rail sits at vpump in the sample phase and at vss in the amplify phase, so a unit on it moves
* its gate down by 1.2 V x Cunit / Ctot2, 0.3 V more than a unit moved from vref. vpump is
* regulated from vref. A level that followed vdd would raise the common mode as the supply falls.
* 2 um each way settles a whole rail of 2 pF in a few ns, before the pump lifts 20 ns after p2
* the pfet's well sits at vpump, as the pump drivers' do
xpumpp down_p prefb vpump vpump sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgroundp down_p p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpumpn down_n prefb vpump vpump sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgroundn down_n p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed units, 7 a side, on the rails at every code
* 6.5 x 6.5 um units, 88 fF at tt, step the output common mode by 31 to 34 mV a code.
* 22 units a side make up the 1.95 pF of the former shift capacitor and the trim array's 21 plain
* units, so the gate gains no capacitance. With the fixed units on the rails too, the highest
* code moves every unit from vpump, as far down as the units can take the gate.
xfixedp_1 gp down_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedp_2 gp down_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedp_3 gp down_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedp_4 gp down_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedp_5 gp down_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedp_6 gp down_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedp_7 gp down_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedn_1 gn down_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedn_2 gn down_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedn_3 gn down_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedn_4 gn down_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedn_5 gn down_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedn_6 gn down_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xfixedn_7 gn down_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* bit 0, 1 unit a side
* A low bit holds the plate at vref in both phases, which gives no shift, and a high bit ties
* it to the down rail. Every plate is driven in both phases at every code, so the gate's
* capacitance does not change with the code.
* every switch 0.42 um for each unit of weight, so every plate settles alike
* lvt to vref, where plain devices are near threshold at ss, 1.62 V, 0 C; plain to the rail
xcp0_1 gp plate_p0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnp0 plate_p0 cm0b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdpp0 plate_p0 cm0 vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdownnp0 plate_p0 cm0 down_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdownpp0 plate_p0 cm0b down_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn0_1 gn plate_n0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnn0 plate_n0 cm0b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdpn0 plate_n0 cm0 vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdownnn0 plate_n0 cm0 down_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdownpn0 plate_n0 cm0b down_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units a side
xcp1_1 gp plate_p1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp1_2 gp plate_p1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnp1 plate_p1 cm1b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdpp1 plate_p1 cm1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdownnp1 plate_p1 cm1 down_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdownpp1 plate_p1 cm1b down_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn1_1 gn plate_n1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn1_2 gn plate_n1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnn1 plate_n1 cm1b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdpn1 plate_n1 cm1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdownnn1 plate_n1 cm1 down_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdownpn1 plate_n1 cm1b down_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2, 4 units a side
xcp2_1 gp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp2_2 gp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp2_3 gp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp2_4 gp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnp2 plate_p2 cm2b vref vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xholdpp2 plate_p2 cm2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdownnp2 plate_p2 cm2 down_p vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdownpp2 plate_p2 cm2b down_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcn2_1 gn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn2_2 gn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn2_3 gn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn2_4 gn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnn2 plate_n2 cm2b vref vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xholdpn2 plate_n2 cm2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdownnn2 plate_n2 cm2 down_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdownpn2 plate_n2 cm2b down_n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 3, 8 units a side
xcp3_1 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_2 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_3 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_4 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_5 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_6 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_7 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcp3_8 gp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnp3 plate_p3 cm3b vref vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xholdpp3 plate_p3 cm3 vref vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdownnp3 plate_p3 cm3 down_p vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdownpp3 plate_p3 cm3b down_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcn3_1 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_2 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_3 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_4 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_5 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_6 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_7 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn3_8 gn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xholdnn3 plate_n3 cm3b vref vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xholdpn3 plate_n3 cm3 vref vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdownnn3 plate_n3 cm3 down_n vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdownpn3 plate_n3 cm3b down_n vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends zamtic_shift
