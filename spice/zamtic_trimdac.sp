.subckt zamtic_trimdac vdd vss vref gp gn pref prefb p2 t0 t1 t2 t3 t4

* vtrim divider
* eleven equal 50 kOhm units: vtrim = 3/11 vref = 0.245 V sets a 1.6 mV input step with the 6 pF sample-phase gate
xr1 vref divider1 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr2 divider1 divider2 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr3 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr6 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr7 divider6 divider7 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr8 divider7 vtrim vss sky130_fd_pr__res_high_po w=0.35 l=49
xr9 vtrim divider9 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr10 divider9 divider10 vss sky130_fd_pr__res_high_po w=0.35 l=49
xr11 divider10 vss vss sky130_fd_pr__res_high_po w=0.35 l=49

* vtrim decoupling, 0.5 pF
* kept small on purpose: at every p2 edge 32 units dump charge into vtrim, the same total at
* every code, and the 109 kOhm divider must restore it within 1.5 us; tau is near 0.1 us
xcd vtrim vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* fixed units: p side to vss, n side to vtrim, so code 16 injects nothing differentially
* unit capacitors 3 x 3 um, 19.8 fF, one instance each so that every unit draws its own mismatch
* switches of unit weight, as for bit 0
xcpf gp bottom_fixed_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcnf gn bottom_fixed_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrnpf bottom_fixed_p pref vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrppf bottom_fixed_p prefb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrnnf bottom_fixed_n pref vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpnf bottom_fixed_n prefb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xapf bottom_fixed_p p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xanf bottom_fixed_n p2 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0, 1 unit a side
* code complement inverters at minimum size since the code is static
* every switch is 0.42 um per unit of weight, so each unit sees the same resistance
* select nodes are tied by the static code; the p2 switch is in series with them
* the vref gate has both devices because 0.9 V sits near both thresholds at 1.62 V
xin0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstp0 select_p0 t0 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssp0 select_p0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstn0 select_n0 t0b vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssn0 select_n0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrnp0 bottom_p0 pref vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpp0 bottom_p0 prefb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrnn0 bottom_n0 pref vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpn0 bottom_n0 prefb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap0 bottom_p0 p2 select_p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xan0 bottom_n0 p2 select_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp0_1 gp bottom_p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn0_1 gn bottom_n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 1, 2 units a side
xin1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstp1 select_p1 t1 vtrim vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xssp1 select_p1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstn1 select_n1 t1b vtrim vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xssn1 select_n1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrnp1 bottom_p1 pref vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrpp1 bottom_p1 prefb vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrnn1 bottom_n1 pref vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrpn1 bottom_n1 prefb vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xap1 bottom_p1 p2 select_p1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xan1 bottom_n1 p2 select_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcp1_1 gp bottom_p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp1_2 gp bottom_p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn1_1 gn bottom_n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn1_2 gn bottom_n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 2, 4 units a side
xin2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstp2 select_p2 t2 vtrim vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xssp2 select_p2 t2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xstn2 select_n2 t2b vtrim vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xssn2 select_n2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrnp2 bottom_p2 pref vref vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrpp2 bottom_p2 prefb vref vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrnn2 bottom_n2 pref vref vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrpn2 bottom_n2 prefb vref vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xap2 bottom_p2 p2 select_p2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xan2 bottom_n2 p2 select_n2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcp2_1 gp bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp2_2 gp bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp2_3 gp bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp2_4 gp bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_1 gn bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_2 gn bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_3 gn bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_4 gn bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 3, 8 units a side
xin3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstp3 select_p3 t3 vtrim vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xssp3 select_p3 t3b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xstn3 select_n3 t3b vtrim vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xssn3 select_n3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xrnp3 bottom_p3 pref vref vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xrpp3 bottom_p3 prefb vref vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xrnn3 bottom_n3 pref vref vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xrpn3 bottom_n3 prefb vref vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xap3 bottom_p3 p2 select_p3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xan3 bottom_n3 p2 select_n3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xcp3_1 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_2 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_3 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_4 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_5 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_6 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_7 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_8 gp bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_1 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_2 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_3 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_4 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_5 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_6 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_7 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_8 gn bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bit 4, 16 units a side
xin4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstp4 select_p4 t4 vtrim vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xssp4 select_p4 t4b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xstn4 select_n4 t4b vtrim vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xssn4 select_n4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xrnp4 bottom_p4 pref vref vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xrpp4 bottom_p4 prefb vref vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xrnn4 bottom_n4 pref vref vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xrpn4 bottom_n4 prefb vref vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xap4 bottom_p4 p2 select_p4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xan4 bottom_n4 p2 select_n4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xcp4_1 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_2 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_3 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_4 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_5 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_6 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_7 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_8 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_9 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_10 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_11 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_12 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_13 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_14 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_15 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_16 gp bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_1 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_2 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_3 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_4 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_5 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_6 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_7 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_8 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_9 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_10 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_11 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_12 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_13 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_14 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_15 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_16 gn bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends zamtic_trimdac
