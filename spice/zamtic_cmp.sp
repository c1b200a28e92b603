.subckt zamtic_cmp_inv in out vdd vss
* 0.5 um long: at ff, 1.98 V, 70 C a 0.15 um pfet leaks 2 nA for each 0.42 um of width, a 0.5 um
* one 3 pA; the nfets leak little at 0.15 um
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_cmp_inv

.subckt zamtic_cmp_nor2 a b out vdd vss
* two long pfets in series at twice the width
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_cmp_nor2

.subckt zamtic_cmp_nand3 a b c out vdd vss
* long pfets as in the inverter, 0.84 um nfets for the stack of three
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna out a mida vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mida b midb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc midb c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends zamtic_cmp_nand3

.subckt zamtic_cmp_nand2 a b out vdd vss
* long pfets as in the inverter, 0.84 um nfets for the stack
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends zamtic_cmp_nand2

* a transmission gate, on while on is high
* lvt: at ss, 1.62 V, 0 C standard devices hardly conduct near 0.9 V, and the switch of the lower
* output then had tens of kOhm more than the other, which moved the average by 19 mV at 0.3 V
* differential; off, both gates sit 0.17 V or more beyond the channel, so they do not leak
.subckt zamtic_cmp_switch a b on on_bar vdd vss
* under 20 kOhm from 0.6 to 1.5 V at every corner, against the 500 kOhm after it
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a on_bar b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends zamtic_cmp_switch

* dynamic latch: with inp above inn, outp falls
.subckt zamtic_cmp_latch inp inn outp outn strobe vdd vss
* 2 um tail: go rises within 4 ns of the clk rise at ss, 1.62 V, 0 C
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 x 1 um pair: with the replica, 11 mV at worst over 20 mismatch samples
xinp sidep inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn siden inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pairs
xnp outp outn sidep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn outn outp siden vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of every inner node while strobe is low; minimum size
* idle, every node of the latch sits at vdd, so its short pfets do not leak
xrp outp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn outn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsp sidep strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsn siden strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_cmp_latch

.subckt zamtic_cmp vdd vss clk search outp outn vbp level high go take

* search and clock
xsearchbar search search_bar vdd vss zamtic_cmp_inv
* set while clk is low with search high; nothing toggles with search low
xset clk search_bar set vdd vss zamtic_cmp_nor2
* arm holds through clk high and clears as soon as search falls
xarm search_bar arm_bar arm vdd vss zamtic_cmp_nor2
xarmbar set arm arm_bar vdd vss zamtic_cmp_nor2
* set_bar falls a gate before arm rises, so the clk fall that arms cannot also strobe
xsetbar set set_bar vdd vss zamtic_cmp_inv
xstrobebar clk arm set_bar strobe_bar vdd vss zamtic_cmp_nand3
* 4/0.5 um pfet, 1 um nfet drive the tail and the four precharge devices
xstrobep strobe strobe_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstroben strobe strobe_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common mode of the outputs, switched in only while search is high
xswitchp outp averagep search search_bar vdd vss zamtic_cmp_switch
xswitchn outn averagen search search_bar vdd vss zamtic_cmp_switch
* 500 kOhm each: 0.3 uA at full-scale differential output, under a sixth of a follower's current
xaveragep averagep middle vss sky130_fd_pr__res_high_po w=0.35 l=500
xaveragen averagen middle vss sky130_fd_pr__res_high_po w=0.35 l=500

* threshold: a follower at the followers' current density, its gate at level
* one 5 x 2 um finger of the follower current source: 0.5 uA, a quarter of a follower
xsource source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
* long, as the pfets of the gates, for its leakage
xsourceon threshold search_bar source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* six of the follower's 24 fingers, drain at vss as the followers'
xreplica vss level threshold threshold sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=6 ad=12.2 as=12.2 pd=87.5 ps=87.5

* the threshold reaches the latch through the same switches and resistors as the common mode,
* so that both latch inputs see the same impedance when the latch kicks them
xswitchtp threshold thresholdp search search_bar vdd vss zamtic_cmp_switch
xswitchtn threshold thresholdn search search_bar vdd vss zamtic_cmp_switch
xthresholdp thresholdp reference vss sky130_fd_pr__res_high_po w=0.35 l=500
xthresholdn thresholdn reference vss sky130_fd_pr__res_high_po w=0.35 l=500

* 0.4 pF on each latch input: the latch kicks both by about 0.2 V through its 35 fF gates, and the
* side that wins is kicked hardest, which flipped decisions up to 40 mV from the threshold without them
xholdmiddle middle vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xholdreference reference vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* decision
xlatch middle reference latchp latchn strobe vdd vss zamtic_cmp_latch
* equal loads on both latch outputs
xabove latchp decided_high vdd vss zamtic_cmp_inv
xbelow latchn decided_low vdd vss zamtic_cmp_inv
* held until the next strobe
xhold decided_low held_bar held vdd vss zamtic_cmp_nor2
xholdbar decided_high held held_bar vdd vss zamtic_cmp_nor2
xhigh held_bar high vdd vss zamtic_cmp_inv
* go is low while armed and undecided
xundecided decided_high decided_low undecided vdd vss zamtic_cmp_nor2
xgo arm undecided go vdd vss zamtic_cmp_nand2
* take rises eight inverters after go, once high has settled, and clocks the decision into the
* logic; high settles at most a gate after go, and the logic's path from high to its flip-flops
* takes about 1 ns at its slow corner
xtake1 go take1 vdd vss zamtic_cmp_inv
xtake2 take1 take2 vdd vss zamtic_cmp_inv
xtake3 take2 take3 vdd vss zamtic_cmp_inv
xtake4 take3 take4 vdd vss zamtic_cmp_inv
xtake5 take4 take5 vdd vss zamtic_cmp_inv
xtake6 take5 take6 vdd vss zamtic_cmp_inv
xtake7 take6 take7 vdd vss zamtic_cmp_inv
xtake8 take7 take vdd vss zamtic_cmp_inv
.ends zamtic_cmp
