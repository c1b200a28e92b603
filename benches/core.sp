Zamtic core alone, with the schematic level shift and trim array on its held gates
.include ../spice/zamtic_core.sp
.include ../spice/zamtic_shift.sp
.include ../spice/zamtic_trimdac.sp
.include sensor.sp
.param vdd=1.8 period=4u edge=3n level=0.1 excitation=3.05 code=16

* phase edges in cycle time as the channel makes them at tt, sample phase from 0
.param release=310n sample=2u shift=2.02u bottom=2.03u lift=2.055u
.param drop=4u bottom_back=4.025u shift_back=4.04u sample_back=4.06u
* the run starts inside the reset of a sample phase, so no node floats at the operating point
.param start=150n

* supply, reference and trim code 16
vsupply vdd 0 {vdd}
vreference referencesource 0 0.9
rreference referencesource vref 1k
vtrim0 trimsource0 0 0
rtrim0 trimsource0 t0 1k
vtrim1 trimsource1 0 0
rtrim1 trimsource1 t1 1k
vtrim2 trimsource2 0 0
rtrim2 trimsource2 t2 1k
vtrim3 trimsource3 0 0
rtrim3 trimsource3 t3 1k
vtrim4 trimsource4 0 {vdd}
rtrim4 trimsource4 t4 1k

* follower bias: 1 uA in two 5 x 2 um fingers, as the replica, sets 2 uA in each current source
* 14 pF to vdd stands for the bias block's decoupling of vbp
ibias biasdiode 0 1u
xdiode biasdiode biasdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
cbias vdd biasdiode 14p
rbias biasdiode vbp 1k

* pump level from the regulator, behind its 100 pF of decoupling
vpumpsource pumpsource 0 1.2
rpump pumpsource vpump 1k
cpump vpump 0 100p

* phases through 1 kOhm
vp1 p1source 0 pulse({vdd} 0 {sample-start} {edge} {edge} {sample_back-sample-edge} {period})
rp1 p1source p1 1k
vp1b p1bsource 0 pulse(0 {vdd} {sample-start} {edge} {edge} {sample_back-sample-edge} {period})
rp1b p1bsource p1b 1k
vrst rstsource 0 pulse({vdd} 0 {release-start} {edge} {edge} {shift-release-edge} {period})
rrst rstsource rst 1k
vpref prefsource 0 pulse({vdd} 0 {shift-start} {edge} {edge} {shift_back-shift-edge} {period})
rpref prefsource pref 1k
vprefb prefbsource 0 pulse(0 {vdd} {shift-start} {edge} {edge} {shift_back-shift-edge} {period})
rprefb prefbsource prefb 1k
vp2 p2source 0 pulse(0 {vdd} {bottom-start} {edge} {edge} {bottom_back-bottom-edge} {period})
rp2 p2source p2 1k
vp2db p2dbsource 0 pulse({vdd} 0 {lift-start} {edge} {edge} {drop-lift-edge} {period})
rp2db p2dbsource p2db 1k

* sensor: excitation after the reset lets go, pressure stepped while the reset holds
vexcite excitation 0 pulse(0 {excitation} {600n-start} 200n 200n 2.2u {period})
vpressure pressure 0 pwl(0 {-level} {2*period+3.4u-start} {-level} {2*period+3.5u-start} 0
+ {4*period+3.4u-start} 0 {4*period+3.5u-start} {level})
xsensor excitation pressure inp inn zamtic_sensor

* core, its held-gate blocks and the loads
xcore vdd 0 inp inn gp gn p1 p1b p2db rst vpump vbp outp outn zamtic_core
xshift vdd 0 vref gp gn pref prefb p2 zamtic_shift
xtrim vdd 0 vref gp gn p1b rst pref prefb p2 t0 t1 t2 t3 t4 zamtic_trimdac
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(inp) v(inn) v(gp) v(gn) v(outp) v(outn)
tran 5n 27.85u
rusage time
let period = 4u
let start = 150n
echo "columns index vin vgate vout" > gain.txt
let k = 0
while k < 3
  let cycle = 2 + 2*k
  let tin = cycle*period + 2u - start - 10n
  let tout = (cycle + 1)*period - start - 10n
  meas tran vinp find v(inp) at=$&tin
  meas tran vinn find v(inn) at=$&tin
  meas tran vgatep find v(gp) at=$&tout
  meas tran vgaten find v(gn) at=$&tout
  meas tran voutp find v(outp) at=$&tout
  meas tran voutn find v(outn) at=$&tout
  let vin = vinp - vinn
  let vgate = vgatep - vgaten
  let vout = voutp - voutn
  echo "level $&k $&vin $&vgate $&vout" >> gain.txt
  let k = k + 1
end
.endc
.end
