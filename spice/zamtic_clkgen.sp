.subckt zamtic_clkgen_inv in out vdd vss
* minimum size; 2:1 for similar edges
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_inv

.subckt zamtic_clkgen_nor2 a b out vdd vss
* minimum size; drives one gate and a delay stage
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_nor2

.subckt zamtic_clkgen_nor3 a b c out vdd vss
* minimum size
xpa mida a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb midb b mida vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc out c midb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_nor3

.subckt zamtic_clkgen_nor4 a b c d out vdd vss
* minimum size pull-up; p1 rises late and slowly enough
xpa mida a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb midb b mida vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc midc c midb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd out d midc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wide pull-down on a: p1 falling is the sampling edge
xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd out d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_nor4

* pb is one stage from in and p two, so pb leads p by one small inverter, well under 1 ns
.subckt zamtic_clkgen_driver in p pb vdd vss
* 1/2 um gives 10 to 90% edges of about 2.4 ns into 250 fF at ss, 1.62 V, 0 C
xpb pb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb pb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size keeps the skew small
xpi inverted in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni inverted in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same as the pb stage
xpp p inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp p inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zamtic_clkgen_driver

.subckt zamtic_clkgen_buffer in out vdd vss
* minimum first stage
xpi inverted in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni inverted in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/2 um as in the driver, for 250 fF
xpo out inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno out inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zamtic_clkgen_buffer

* out follows in; only its falling edge is delayed, while a limited pull-up charges slow
* the switch sits at vdd so the limiter's channel charges from vdd, not from slow
.subckt zamtic_clkgen_delay in out slow vdd vss
* minimum switch
xs top in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.5 uA limiter, gate tied on, no static current
xl slow vss top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum reset of slow
xn slow in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=0.5 limits crowbar current on the slow ramp
xpr out slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr out slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_delay

* as the delay stage, with out high while a or b is high
* b is the hold that lets a rise, so a runt of a too small to reset slow is still covered
.subckt zamtic_clkgen_delay2 a b out slow vdd vss
* minimum switches
xsa top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb topb b top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.5 uA limiter, gate tied on, no static current
xl slow vss topb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum resets of slow
xna slow a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb slow b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=0.5 limits crowbar current on the slow ramp
xpr out slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr out slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_delay2

* out is the complement of in; only its falling edge is delayed, while a limited pull-down discharges slow
* the nfet limiter spreads less across corners than the pfet one (pfet threshold near 1 V at ss, 0 C)
.subckt zamtic_clkgen_delayn in out slow vdd vss
* minimum reset of slow
xp slow in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 2 uA limiter; w=0.42 at l=20 fails to converge at ss, 0 C, so w=0.5
xl slow vdd bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum switch
xs bottom in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=0.5 limits crowbar current on the slow ramp
xpr restored slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr restored slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
xpo out restored vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno out restored vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_delayn

* as the delayn stage, with out high while a or b is low
.subckt zamtic_clkgen_delayn2 a b out slow vdd vss
* minimum resets of slow
xpa slow a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb slow b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 2 uA limiter; w=0.5 for convergence at ss, 0 C
xl slow vdd bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum switches
xsa bottom a bottomb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb bottomb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=0.5 limits crowbar current on the slow ramp
xpr restored slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr restored slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
xpo out restored vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno out restored vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_delayn2

* out is the complement of in while on is high, and floats otherwise
.subckt zamtic_clkgen_clocked in out on on_bar vdd vss
* minimum size, 2:1 as the gates
xpi up in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc out on_bar up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc out on down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni down in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_clocked

* weak inverter, long so that the clocked inputs overdrive it by four times or more
.subckt zamtic_clkgen_keeper in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zamtic_clkgen_keeper

* run rises at the first rise of clk after en rises, and falls as soon as en falls
* both latches are cleared through their nor gates, so each keeper agrees with its input while en is low
* the keepers are weak and always on; clocked keepers left each latch driven one way only while
* clk and its local copy crossed, and the master lost a high en at a clk rise in a mismatch run
.subckt zamtic_clkgen_enable en en_bar clk_bar run_bar vdd vss
* local clock, sharper than the pin
xclock clk_bar clock vdd vss zamtic_clkgen_inv

* master, open while clk is low
xmasterin en master_bar clk_bar clock vdd vss zamtic_clkgen_clocked
xmastergate master_bar en_bar master vdd vss zamtic_clkgen_nor2
xmasterkeep master master_bar vdd vss zamtic_clkgen_keeper

* slave, open while clk is high
xslavein master slave_bar clock clk_bar vdd vss zamtic_clkgen_clocked
xslavegate slave_bar en_bar run vdd vss zamtic_clkgen_nor2
xslavekeep run slave_bar vdd vss zamtic_clkgen_keeper
xrunbar run run_bar vdd vss zamtic_clkgen_inv
.ends zamtic_clkgen_enable

.subckt zamtic_clkgen vdd vss clk en p1 p1b p2 pref prefb p2d p2db rst

* clock input and enable
xclkbar clk clk_bar vdd vss zamtic_clkgen_inv
xenbar en en_bar vdd vss zamtic_clkgen_inv
* the phases start from run, so the first phase after en rises is a whole sample phase
xenable en en_bar clk_bar run_bar vdd vss zamtic_clkgen_enable
* clk straight in, so request falls before clk_bar can let p1 rise
xrequest clk run_bar request vdd vss zamtic_clkgen_nor2
xrequestbar request request_bar vdd vss zamtic_clkgen_inv

* each phase leaves after the one outside it and returns after the one inside it
* p1 and pref also block each other at their early nodes, so en rising with clk picks one
xp1 clk_bar run_bar prefb_delayed prefb_early p1_early vdd vss zamtic_clkgen_nor4
xprefhold p2_delayed pref_hold_bar vdd vss zamtic_clkgen_inv
xpref pref_hold_bar p1_delayed p1_early prefb_early vdd vss zamtic_clkgen_nor3
xp2hold p2d_delayed p2_hold_bar vdd vss zamtic_clkgen_inv
xp2 p2_hold_bar pref_delayed p2_early vdd vss zamtic_clkgen_nor2
xp2d request_bar p2_delayed_bar p2d_early vdd vss zamtic_clkgen_nor2

* output drivers
xdrivep1 p1_early p1 p1b vdd vss zamtic_clkgen_driver
xdrivepref prefb_early prefb pref vdd vss zamtic_clkgen_driver
xdrivep2 p2_early p2 vdd vss zamtic_clkgen_buffer
xdrivep2d p2d_early p2d p2db vdd vss zamtic_clkgen_driver

* p1 falling to pref falling, long enough for rst to follow pref
xdelay1 p1 p1_delayed ramp1 vdd vss zamtic_clkgen_delay
xcap1 vss ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pref falling to p2 rising, and p2 falling to pref rising: node capacitance alone
* the second also waits for the p2 hold, which covers a p2 runt when en falls as p2 rises
xdelay2 pref pref_delayed ramp2 vdd vss zamtic_clkgen_delay
xdelay3 p2 p2d_delayed p2_delayed ramp3 vdd vss zamtic_clkgen_delay2
* p2 rising to p2d rising, about 22 ns at ff, 1.98 V, 0 C, the fastest corner, and 49 ns at ss, 1.62 V, 70 C
xdelay4 p2 p2_delayed_bar ramp4 vdd vss zamtic_clkgen_delayn
xcap4 vss ramp4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p2d falling to p2 falling, as above; request also holds it, so p2 waits even if en falls as p2d rises
xdelay5 p2db request_bar p2d_delayed ramp5 vdd vss zamtic_clkgen_delayn2
xcap5 vss ramp5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pref rising to p1 rising, which also puts p1 20 ns after p2
xdelay6 prefb prefb_delayed ramp6 vdd vss zamtic_clkgen_delay
xcap6 vss ramp6 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.2 as=0.2 pd=1.98 ps=1.98

* reset: sets with pref, before p2 rises, and releases about 250 ns after p1 rises
* minimum pull-up; p1 cuts it off as soon as p1 rises
xresetup reset_ramp p1_delayed reset_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetuptop reset_top p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four l=20 limiters in series, gates tied on; w=0.5 for convergence at ss, 0 C
xresetlimit1 reset_ramp vdd reset_stack1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetlimit2 reset_stack1 vdd reset_stack2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetlimit3 reset_stack2 vdd reset_stack3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetlimit4 reset_stack3 vdd reset_stack4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum switch
xresetswitch reset_stack4 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 100 fF sets the 250 ns release
xresetcap vss reset_ramp vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=4 ad=0.84 as=0.84 pd=6.38 ps=6.38
* l=1 limits crowbar current on the 250 ns ramp
xresetrp reset_ramp_bar reset_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetrn reset_ramp_bar reset_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* en, not run, gates rst, so the inputs are held at vss while the first sample phase is awaited
xreset reset_ramp_bar en_bar rst vdd vss zamtic_clkgen_nor2
.ends zamtic_clkgen
