.subckt zamtic_sensor excitation pressure inp inn
* two 2 pF capacitors moving in opposite sense by the fraction v(pressure), each behind 10 kOhm
rseriesp excitation platep 10k
rseriesn excitation platen 10k
cfixedp platep inp 2p
cfixedn platen inn 2p
bmovingp platep inp i = ddt(2p*v(pressure)*v(platep,inp))
bmovingn platen inn i = ddt(-2p*v(pressure)*v(platen,inn))
.ends zamtic_sensor
