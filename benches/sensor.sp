.subckt zamtic_sensor excitation pressure inp inn
* two 2 pF capacitors moving in opposite sense by the fraction v(pressure), each behind 10 kOhm
* charge form, so the charge stays exact at any tolerance; a ddt() current drifts with it
rseriesp excitation platep 10k
rseriesn excitation platen 10k
csensorp platep inp q='2p*(1+v(pressure))*v(platep,inp)'
csensorn platen inn q='2p*(1-v(pressure))*v(platen,inn)'
.ends zamtic_sensor
