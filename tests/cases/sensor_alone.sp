Sensor model alone against charge sharing
.include ../../benches/sensor.sp

* x = 0.10, a 3.05 V step onto 6 pF a side; charge sharing gives
* 3.05*(2.2/8.2 - 1.8/7.8) = 114.447 mV
vpressure pressure 0 0.1
vexcite excitation 0 pulse(0 3.05 1u 200n 200n 1.6u 4u)
xsensor excitation pressure inp inn zamtic_sensor
cloadp inp 0 6p
cloadn inn 0 6p

* reset between cycles, while the excitation is low
vreset reset 0 pulse(0 1 3.2u 5n 5n 0.6u 4u)
sresetp inp 0 reset 0 switch
sresetn inn 0 reset 0 switch
.model switch sw vt=0.5 ron=10 roff=1e15

.control
tran 2n 12u
let difference = v(inp) - v(inn)
meas tran first find difference at=2.7u
meas tran third find difference at=10.7u
let first_mv = 1e3*first
let third_mv = 1e3*third
echo "sensor_mv $&first_mv $&third_mv"
.endc
.end
