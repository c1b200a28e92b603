.subckt zamtic_trimdac vdd vss vref gp gn p1b rst pref prefb p2 t0 t1 t2 t3 t4

* code complements, minimum size since the code is static
xin0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fixed units
* A unit is a 3.28 um MIM capacitor (23 fF) in series with one 0.495 x 2 um pfet finger, gate
* on the middle node and well, drain and source on the driven node, kept in accumulation with
* the gate 0.5 to 1.7 V above the well (7.5 fF). The pfet oxide does not move with corner, so
* the 5.6 fF unit moves by about 4% at the cap corners, as the held gate's sample-phase
* capacitance does, and the step 2 vref Cunit / Ctot1 holds; plain MIM units moved it by about
* 12%. The unit was scaled up by 6.6% when the parametric capacitor grew to 28 fingers, which
* had cut the step to 1.52 mV.
* the p side is pulled down and the n side held at vref, so code 16 injects nothing
xcpf_1 gp middle_pf sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmpf low_p middle_pf low_p low_p sky130_fd_pr__pfet_01v8 w=0.495 l=2 ad=0.1435 as=0.1435 pd=1.57 ps=1.57
xkpf middle_pf reset vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcnf_1 gn middle_nf sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmnf vref middle_nf vref vref sky130_fd_pr__pfet_01v8 w=0.495 l=2 ad=0.1435 as=0.1435 pd=1.57 ps=1.57
xknf middle_nf reset vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit 0, 1 unit a side
* a high bit holds the driven node at vref and a low bit ties it to the low node, which
* falls to vss at p2; complementary codes on the two sides give steps of 2 vref Cunit with
* no trim level divided from vref
* every switch is 0.42 um per unit of weight; pfets pass vref
* one pfet finger per unit; Vth mismatch barely moves an accumulation capacitor, so the
* fingers of a bit share one device
xcp0_1 gp middle_p0 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmp0 drive_p0 middle_p0 drive_p0 drive_p0 sky130_fd_pr__pfet_01v8 w=0.495 l=2 ad=0.1435 as=0.1435 pd=1.57 ps=1.57
xkp0 middle_p0 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhp0 drive_p0 t0b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xanp0 drive_p0 t0b low_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xapp0 drive_p0 t0 low_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn0_1 gn middle_n0 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmn0 drive_n0 middle_n0 drive_n0 drive_n0 sky130_fd_pr__pfet_01v8 w=0.495 l=2 ad=0.1435 as=0.1435 pd=1.57 ps=1.57
xkn0 middle_n0 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhn0 drive_n0 t0 vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xann0 drive_n0 t0 low_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xapn0 drive_n0 t0b low_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1, 2 units a side
xcp1_1 gp middle_p1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp1_2 gp middle_p1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmp1 drive_p1 middle_p1 drive_p1 drive_p1 sky130_fd_pr__pfet_01v8 w=0.99 l=2 nf=2 ad=0.2871 as=0.2871 pd=3.14 ps=3.14
xkp1 middle_p1 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhp1 drive_p1 t1b vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xanp1 drive_p1 t1b low_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xapp1 drive_p1 t1 low_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn1_1 gn middle_n1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn1_2 gn middle_n1 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmn1 drive_n1 middle_n1 drive_n1 drive_n1 sky130_fd_pr__pfet_01v8 w=0.99 l=2 nf=2 ad=0.2871 as=0.2871 pd=3.14 ps=3.14
xkn1 middle_n1 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhn1 drive_n1 t1 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xann1 drive_n1 t1 low_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xapn1 drive_n1 t1b low_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit 2, 4 units a side
xcp2_1 gp middle_p2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp2_2 gp middle_p2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp2_3 gp middle_p2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp2_4 gp middle_p2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmp2 drive_p2 middle_p2 drive_p2 drive_p2 sky130_fd_pr__pfet_01v8 w=1.98 l=2 nf=4 ad=0.5742 as=0.5742 pd=6.28 ps=6.28
xkp2 middle_p2 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.3 ps=7.3
xhp2 drive_p2 t2b vref vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xanp2 drive_p2 t2b low_p vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xapp2 drive_p2 t2 low_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcn2_1 gn middle_n2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn2_2 gn middle_n2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn2_3 gn middle_n2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn2_4 gn middle_n2 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmn2 drive_n2 middle_n2 drive_n2 drive_n2 sky130_fd_pr__pfet_01v8 w=1.98 l=2 nf=4 ad=0.5742 as=0.5742 pd=6.28 ps=6.28
xkn2 middle_n2 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.3 ps=7.3
xhn2 drive_n2 t2 vref vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xann2 drive_n2 t2 low_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xapn2 drive_n2 t2b low_n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* bit 3, 8 units a side
xcp3_1 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp3_2 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp3_3 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp3_4 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp3_5 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp3_6 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp3_7 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp3_8 gp middle_p3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmp3 drive_p3 middle_p3 drive_p3 drive_p3 sky130_fd_pr__pfet_01v8 w=3.96 l=2 nf=8 ad=1.1484 as=1.1484 pd=12.56 ps=12.56
xkp3 middle_p3 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xhp3 drive_p3 t3b vref vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xanp3 drive_p3 t3b low_p vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xapp3 drive_p3 t3 low_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xcn3_1 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn3_2 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn3_3 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn3_4 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn3_5 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn3_6 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn3_7 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn3_8 gn middle_n3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmn3 drive_n3 middle_n3 drive_n3 drive_n3 sky130_fd_pr__pfet_01v8 w=3.96 l=2 nf=8 ad=1.1484 as=1.1484 pd=12.56 ps=12.56
xkn3 middle_n3 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xhn3 drive_n3 t3 vref vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xann3 drive_n3 t3 low_n vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xapn3 drive_n3 t3b low_n vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* bit 4, 16 units a side
xcp4_1 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_2 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_3 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_4 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_5 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_6 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_7 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_8 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_9 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_10 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_11 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_12 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_13 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_14 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_15 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcp4_16 gp middle_p4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmp4 drive_p4 middle_p4 drive_p4 drive_p4 sky130_fd_pr__pfet_01v8 w=7.92 l=2 nf=16 ad=2.2968 as=2.2968 pd=25.12 ps=25.12
xkp4 middle_p4 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.35 ad=3.898 as=3.898 pd=27.7 ps=27.7
xhp4 drive_p4 t4b vref vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xanp4 drive_p4 t4b low_p vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xapp4 drive_p4 t4 low_p vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xcn4_1 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_2 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_3 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_4 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_5 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_6 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_7 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_8 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_9 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_10 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_11 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_12 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_13 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_14 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_15 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcn4_16 gn middle_n4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xmn4 drive_n4 middle_n4 drive_n4 drive_n4 sky130_fd_pr__pfet_01v8 w=7.92 l=2 nf=16 ad=2.2968 as=2.2968 pd=25.12 ps=25.12
xkn4 middle_n4 reset vref vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.35 ad=3.898 as=3.898 pd=27.7 ps=27.7
xhn4 drive_n4 t4 vref vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xann4 drive_n4 t4 low_n vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xapn4 drive_n4 t4b low_n vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* shared low nodes
* at vref with pref and at vss with p2, so never floating; a floating node under the code
* switches was kicked below vss by code edges in the sample phase and leaked from the driven nodes
xlnp low_p pref vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp low_p prefb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgp low_p p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn low_n pref vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn low_n prefb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlgn low_n p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* middle node reset
* the middle nodes are cleared to vref while rst and p1 both hold, with the gates at vss, and
* float from then on, so each unit loads its gate in series in both phases
* reset is high only while rst and p1 both hold; minimum size
xirn rst_bar rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xirp rst_bar rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnpa either_bar rst_bar vdd_either vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpb vdd_either p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnna either_bar rst_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnnb either_bar p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xion reset_bar either_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiop reset_bar either_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twice minimum, for the 56 um of clear switches on reset
xron reset reset_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrop reset reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* each middle node has its own lvt nfet to vref, 0.84 by 0.35 um for each unit of weight,
* about 70 kOhm a unit at ss, 1.62 V, 0 C. A plain nfet is off there, and a plain pfet
* passing 0.9 V is near threshold and left a memory of the last held level. lvt pfets of
* 0.35 um leaked 3.5 nA each at ff, 70 C in the amplify phase, where the middle nodes sit
* 0.1 to 0.5 V below vdd, between nodes held apart through a shared clear node, and the held
* output drooped by up to 2.4 mV. The nfet's gate is 0.9 V or more below both its terminals
* there (2 pA), and its drain junction is reverse biased by more than 1 V

* shift units
* 21 plain units a side (0.47 pF), moved from vref to vss and switched as in the level shift,
* make up the shift that the series units do not give, so the array keeps its charge and
* capacitance on each gate; units rather than one plate, because their edge share moves the
* shift with the cap corner and holds the output common mode there
xsp_1 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_2 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_3 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_4 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_5 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_6 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_7 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_8 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_9 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_10 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_11 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_12 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_13 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_14 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_15 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_16 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_17 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_18 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_19 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_20 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsp_21 gp plain_p sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsnp plain_p pref vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp plain_p prefb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgp plain_p p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_1 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_2 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_3 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_4 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_5 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_6 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_7 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_8 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_9 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_10 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_11 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_12 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_13 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_14 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_15 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_16 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_17 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_18 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_19 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_20 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsn_21 gn plain_n sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xsnn plain_n pref vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspn plain_n prefb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgn plain_n p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* row-end dummies, every terminal at a supply
xdcp1 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xdcp2 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xdmp vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=2 nf=2 ad=0.27 as=0.27 pd=3.02 ps=3.02
xdcn1 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xdcn2 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
xdmn vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=2 nf=2 ad=0.27 as=0.27 pd=3.02 ps=3.02
.ends zamtic_trimdac
