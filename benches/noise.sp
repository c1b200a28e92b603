Zamtic input-referred noise per sample, estimated from .noise in frozen phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zamtic_mpa.sp
.include ../spice/zamtic_shift.sp
.include ../spice/zamtic_trimdac.sp
.include ../spice/zamtic_follower.sp
.include ../spice/zamtic_bias.sp
.param vdd=1.8 excitation=3.05

vsupply vdd 0 {vdd}
vreference referencesource 0 0.9
rreference referencesource vref 1k
venable en 0 {vdd}

* phases, held by bench sources and set for each state from the control section;
* no clock edge happens inside a frozen phase, so the phase generator is left out
vp1 p1 0 {vdd}
vp1b p1b 0 0
vrst rst 0 {vdd}
vpref pref 0 {vdd}
vprefb prefb 0 0
vp2 p2 0 0
vp2db p2db 0 {vdd}

* trim code 16
vtrim4 trim4 0 {vdd}

* sensor at its settled excitation
vexcite excitation 0 {excitation} ac 1
rseriesp excitation platep 10k
rseriesn excitation platen 10k
csensorp platep inp 2p
csensorn platen inn 2p

* noiseless resistors that only give the floating nodes a DC level
rlevelp inp level 1e12 noisy=0
rleveln inn level 1e12 noisy=0
rgatep gp gatelevel 1e12 noisy=0
rgaten gn gatelevel 1e12 noisy=0
vlevel level 0 0.9
vgatelevel gatelevel 0 0.9
iprobe 0 gp dc 0 ac 0

xcore vdd 0 inp inn gp gn p1 p1b p2db rst vpump zamtic_mpa
xshift vdd 0 vref gp gn pref prefb p2 zamtic_shift
xtrim vdd 0 vref gp gn pref prefb p2 0 0 0 0 trim4 zamtic_trimdac
xfollowp vdd 0 gp outp vbp zamtic_follower
xfollown vdd 0 gn outn vbp zamtic_follower
xbias vdd 0 vref en vbp vpump zamtic_bias
cwgp gp 0 15f
cwgn gn 0 15f
cloadp outp 0 1p
cloadn outn 0 1p

.control
op
let supply = v(vdd)
set high = $&supply
echo "columns value" > noise.txt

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

* holding: pump up, bottom plates down, gate near its shifted level at tt
alter vrst dc = $high
alter vpref dc = 0
alter vprefb dc = $high
alter vp2 dc = $high
alter vp2db dc = 0
alter vgatelevel dc = 0.75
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
