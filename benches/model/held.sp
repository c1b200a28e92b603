Zamtic model block run, the held transfer from the gates to the outputs
.include ../../spice/zamtic_core.sp
.include ../../spice/zamtic_shift.sp
.include ../../spice/zamtic_trimdac.sp
.include ../../spice/zamtic_bias.sp
.param period=4u edge=3n

* phase edges in cycle time as the channel makes them at tt, sample phase from 0
.param release=310n sample=2u shift=2.02u bottom=2.03u lift=2.055u
.param drop=4u bottom_back=4.025u shift_back=4.04u sample_back=4.06u
* the run starts inside the reset of a sample phase, so no node floats at the operating point
.param start=150n

* supply, reference and enable; the model bench writes the trim sources vtrim0 to vtrim4
vsupply vdd 0 {vdd}
vreference referencesource 0 0.9
rreference referencesource vref 1k
venable enablesource 0 {vdd}
renable enablesource en 1k
rtrim0 trimsource0 t0 1k
rtrim1 trimsource1 t1 1k
rtrim2 trimsource2 t2 1k
rtrim3 trimsource3 t3 1k
rtrim4 trimsource4 t4 1k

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

* inputs at the gate common mode of the sampling run, behind the sensor's 10 kOhm; the model
* bench writes vinputp and vinputn, one level a cycle stepped while the reset holds
rinputp inputp inp 10k
rinputn inputn inn 10k

* core with the bias, its held-gate blocks and the loads
xbias vdd 0 vref en vbp vpump level zamtic_bias
xcore vdd 0 inp inn gp gn p1 p1b p2db rst vpump vbp outp outn zamtic_core
xshift vdd 0 vref gp gn pref prefb p2 zamtic_shift
xtrim vdd 0 vref gp gn p1b rst pref prefb p2 t0 t1 t2 t3 t4 zamtic_trimdac
cloadp outp 0 1p
cloadn outn 0 1p

* the fit reaches the fifth order, under the default reltol's error
.option reltol=1e-4 method=gear

.control
save v(inp) v(inn) v(gp) v(gn) v(outp) v(outn) v(vpump) v(vbp)
tran 5n $&stop
rusage time
wrdata held_wave.txt v(inp) v(inn) v(gp) v(gn) v(outp) v(outn) v(vpump) v(vbp)
.endc
.end
