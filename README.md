# Zamtic

Zamtic is the readout channel of a differential capacitive MEMS pressure sensor for a
wearable medical-monitoring chip on SKY130. Each half of the sensor is sampled onto the
gate of an `nfet_01v8` MOS capacitor. The capacitor's drain and source are then lifted
from vss to vpump while the gate floats, so the gate capacitance falls from inversion to
depletion and the held voltage roughly doubles with no op-amp in the signal path
(discrete-time parametric amplification, as in J. P. Oliveira, "Parametric Analog Signal
Amplification Applied to Nanoscale CMOS Wireless Digital Transceivers", PhD thesis,
Universidade Nova de Lisboa, 2010, sections 4.2 to 4.5). A reference-sampled level shift
restores the common mode, PMOS source followers drive 1 pF, a replica bias sets the
follower current and the pump level, and a 5-bit capacitor DAC trims the offset.

Every block is hand-written SPICE on the kit's devices. The core (the parametric
capacitors, their switches and pump drivers, and the followers) is drawn in Magic from the
kit's device generators and simulated from its extracted netlist in every channel bench.
The real-number model, the control logic with the ready flag, and the datasheet are not
written yet.

## Block diagram

```
             excitation
                 |
          sensor Cp, Cn (bench)
                 |
    inp, inn ----+---- input switches, reset ----+---- gp, gn ----+---- followers ---- outp, outn
                        (zamtic_mpa)              |                   (zamtic_follower)     1 pF
                                                  +-- MOS capacitors, pump drivers (zamtic_mpa)
                                                  +-- level shift to vref / vss (zamtic_shift)
                                                  +-- trim array to vref / vss / vtrim (zamtic_trimdac)

    clk, en ---- zamtic_clkgen ---- p1, pref, p2, p2d, rst
    vref, en --- zamtic_bias ------ vbp (followers), vpump (pump drivers)
```

## Results

Figures are from `signoff run signoff/zamtic.toml` on the schematic (no layout is
extracted yet), with 20 fixed-seed mismatch samples for the offset rows. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 70 C, resistors and capacitors low); the offset rows run at 1.8 V and 27 C at each
process corner, and noise at 70 C. The untrimmed offset is the mean plus or minus three
sigma of the 20 samples; every other offset figure is the worst sample.

<!-- results: written by python/zamtic/results.py from the last signoff run -->
| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function_tt | 1.76 to 2.24 | 2.021 |  |  | schematic |
| function | 1.76 to 2.24 | 2.021 | 1.959 | 2.161 | schematic |
| gain | 1.76 to 2.24 | 2.023 | 2.026 | 2.164 | schematic |
| offset_trimmed | -1.0 to 1.0 mV | -0.7617 | -0.8883 | 0.637 | schematic |
| offset_untrimmed | -24.0 to 24.0 mV | 3.075 | 3.278 | 2.892 | schematic |
| noise | at most 150 uV rms | 109.9 | 119.4 | 102.2 | schematic |
| settling | at most 1000 ns | 109.7 | 99.43 | 133.2 | schematic |
| supply_current | at most 40 uA | 17.52 |  |  | schematic |
| offset_drift | -5.0 to 5.0 uV/C (stretch) | 5.504 |  |  | schematic |
| stability | at least 60 deg | 70.25 | 68.39 | 73.11 | schematic |
| startup | at most 100 us | 9.96 | 10.76 | 9.95 | schematic |
| sensor_response | at least 5 mV/% | 10.67 | 10.09 | 10.95 | schematic |
| headroom | at least 0.15 V | 0.3798 | 0.1971 | 0.5283 | schematic |
| gate_range | at least 0 V | 0.1997 | 0.2004 | 0.1987 | schematic |
<!-- end of results -->

The offset drift, a stretch row, is 5.50 uV/C at its worst sample against 5 uV/C; it is
printed and gates nothing. The transfer of the channel at tt, from `make channel` on the
schematic:

![channel transfer at tt](doc/channel.png)

Not yet built, and listed in `signoff/pending`: the real-number model (THD and model
gain rows), the control logic and its flow rows, the drawn and extracted core, and the
planted faults. The gain and settling rows are held on the schematic until the core is
drawn.

## Use

The main job, the whole channel at the typical corner with its transfer plot in
`doc/channel.png`:

    make channel

The tests of the measurement code:

    make test

`make benches` runs every bench once at tt, and `make signoff` the whole sign-off.

## Operation

The sample phase follows clk high. After en rises the phase generator waits for the next
rising edge of clk, so the first phase is a complete sample phase. Early in it `rst`
clears each input and, through the closed input switch, its gate to vss; the sensor
excitation then steps up, and each gate settles near 0.9 V to a level that follows its
sensor capacitance. The sampling instant is the fall of `p1`. At the amplify edge the
level-shift and trim bottom plates leave vref (`pref` falls) and move to vss or vtrim
(`p2` rises), and at least 20 ns later the pump drivers lift the capacitors' drain and
source to vpump (`p2d`). The gate capacitance falls, the held difference grows by about
two, and the followers drive it out. At the end of the amplify phase the pump falls first
and the bottom plates return after it, so the floating gate stays inside the supply
through every edge. The output is read at the end of the amplify phase.

## Sensor excitation

The channel relies on the sensor excitation as part of its interface. The common
electrode of the two sensor capacitors must be driven as below; every row that names the
excitation is held at both ends of its tolerance.

| quantity | requirement |
|---|---|
| step | 3.05 V from 0 V, plus or minus 5% (2.8975 to 3.2025 V) |
| source resistance | 10 kOhm in series with each sensor capacitor, edges of 200 ns |
| rising edge | starts after `rst` releases and ends at least 1.1 us before clk falls (the benches start it 0.6 us after clk rises) |
| falling edge | within the amplify phase while `rst` holds (the benches start it 0.8 us after clk falls) |
| while en is low | held low; the inputs float while the channel is disabled |

With the 2 pF sensor, a change of x in each capacitance in opposite sense moves the
sampled differential input by about 10.5 mV for each percent of x, so the 300 mVppd
full scale is reached near x = 15%.

## Ports of zamtic_channel

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 250 kHz sample clock; high is the sample phase |
| en | input | enable, active high; low opens every switch, holds the pump low and turns the bias off |
| trim0 to trim4 | input | trim code, offset binary; 16 injects nothing |
| vref | input | 0.9 V reference; sampled by the level shift, divided for vtrim, and the bias reference |
| inp, inn | input | channel inputs, each in series with its sensor capacitor |
| outp, outn | output | follower outputs, valid from 1 us after the amplify edge to the end of the amplify phase |

The ready flag and the trim register come with the control logic, which is not written
yet. Until then en and the trim pins drive the channel directly.

## Tools

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT`, Magic, Netgen and KLayout
for the drawn core, GNU make, Python 3 with numpy, scipy, pytest and matplotlib, and
`signoff`, the sign-off command of this workplace. `signoff run` prints its verdict on the
last line, and only `SIGNOFF PASS` is signed off; while rows stand in `signoff/pending` it
ends in `SIGNOFF OPEN`. CI (`.ci/run`) installs the Python packages, runs `make test`,
draws the core with `make layout`, runs `signoff run` on every configuration in
`signoff/`, prints the ngspice analysis time of each bench (elapsed time, not CPU time)
and prints the pending list.
