Zamtic input-referred noise per sample, estimated from .noise in frozen phases
.include ../spice/zamtic_core.sp
.include ../spice/zamtic_shift.sp
.include ../spice/zamtic_trimdac.sp
.include ../spice/zamtic_bias.sp
.param vdd=1.8 excitation=3.05

vsupply vdd 0 {vdd}
vreference referencesource 0 0.9
rreference referencesource vref 1k
venable enablesource 0 {vdd}
renable enablesource en 1k

* phases, held by bench sources and set for each state from the control section;
* no clock edge happens inside a frozen phase, so the phase generator is left out.
* The transient that finds the held gate level starts from the values at time zero
* and makes one amplify edge in the channel's order; .op and .noise take the dc values
vp1 p1 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vp1b p1b 0 dc 0 pwl(0 0 0.5u 0 0.502u {vdd})
vrst rst 0 dc {vdd} pwl(0 0 0.52u 0 0.522u {vdd})
vpref pref 0 dc {vdd} pwl(0 {vdd} 0.52u {vdd} 0.522u 0)
vprefb prefb 0 dc 0 pwl(0 0 0.52u 0 0.522u {vdd})
vp2 p2 0 dc 0 pwl(0 0 0.54u 0 0.542u {vdd})
vp2db p2db 0 dc {vdd} pwl(0 {vdd} 0.57u {vdd} 0.572u 0)

* trim code 16
vtrim4 trim4 0 {vdd}

* sensor at its settled excitation
vexcite excitation 0 {excitation} ac 1
rseriesp excitation platep 10k
rseriesn excitation platen 10k
csensorp platep inp 2p
csensorn platen inn 2p

* noiseless resistors that only give the floating nodes a DC level; 1 GOhm keeps the
* drop of the junction leakage under 1 mV and its pole near 30 Hz
rlevelp inp level 1e9 noisy=0
rleveln inn level 1e9 noisy=0
rgatep gp gatelevel 1e9 noisy=0
rgaten gn gatelevel 1e9 noisy=0
vlevel level 0 0.9
vgatelevel gatelevel 0 0.9
iprobe 0 gp dc 0 ac 0

xcore vdd 0 inp inn gp gn p1 p1b p2db rst vpump vbp outp outn zamtic_core
xshift vdd 0 vref gp gn pref prefb p2 zamtic_shift
xtrim vdd 0 vref gp gn p1b rst pref prefb p2 0 0 0 0 trim4 zamtic_trimdac
xbias vdd 0 vref en vbp vpump level zamtic_bias
cwgp gp 0 15f
cwgn gn 0 15f
cloadp outp 0 1p
cloadn outn 0 1p

.control
echo "columns value" > noise.txt

* held gate level at this corner, from one amplify edge
save v(gp) v(gn)
tran 1n 1.5u
meas tran gate_hold_p find v(gp) at=1.45u
meas tran gate_hold_n find v(gn) at=1.45u
let gate_hold = (gate_hold_p + gate_hold_n)/2
set hold_level = $&gate_hold
echo "gate_hold $&gate_hold" >> noise.txt
save all

op
let supply = v(vdd)
set high = $&supply

* reset: input switch and input reset closed, charge noise frozen when the reset opens;
* the sampling edge of about 1 ns filters what lies above 1 GHz
noise v(gp,gn) vexcite dec 10 1 1G
echo "reset $&onoise_total" >> noise.txt

* tracking the sensor after the reset has opened; a floating node sees leakage for
* one phase of about 2 us only, so the band starts at 100 kHz here and in the hold
alter vrst dc = 0
noise v(gp,gn) vexcite dec 10 100k 1G
echo "track $&onoise_total" >> noise.txt

* just after sampling: gate floating, channel inverted
alter vp1 dc = 0
alter vp1b dc = $high
alter iprobe acmag = 1
ac lin 1 100k 100k
let sample_farad = 1/(2*pi*100k*mag(v(gp)))
echo "sample_farad $&sample_farad" >> noise.txt

* holding: pump up, bottom plates down, gate at the held level found above
alter vrst dc = $high
alter vpref dc = 0
alter vprefb dc = $high
alter vp2 dc = $high
alter vp2db dc = 0
alter vgatelevel dc = $hold_level
ac lin 1 100k 100k
let hold_farad = 1/(2*pi*100k*mag(v(gp)))
let follower = mag(v(outp))/mag(v(gp))
echo "hold_farad $&hold_farad" >> noise.txt
echo "follower $&follower" >> noise.txt
alter iprobe acmag = 0
noise v(outp,outn) vexcite dec 10 100k 1G
echo "hold $&onoise_total" >> noise.txt
rusage time
.endc
.end
