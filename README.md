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
                                                  +-- trim array to vref / vss (zamtic_trimdac)

    clk, en ---- zamtic_clkgen ---- p1, pref, p2, p2d, rst
    vref, en --- zamtic_bias ------ vbp (followers), vpump (pump drivers)
```

## Results

The table below is written by `make results` from a whole sign-off run (`make signoff`, the
drawn core extracted and every other block from its schematic) and a run of every block
from its schematic (`make schematic`), side by side. The schematic run leaves out the trim
and drift benches and their 80 mismatch runs, so their rows hold extracted figures alone. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C,
resistors and capacitors low) and the project's ss_lowcap (ss, 1.62 V, 0 C, resistors and
capacitors low); the offset rows run at 1.8 V and 27 C at each process corner, and noise at
70 C. Each cell is the value nearest the row's limit over the samples and excitations that
the row names.

<!-- results: written by python/zamtic/results.py from the last signoff runs -->
The table of this revision has not been written yet: no whole sign-off run of it has
finished here. The figures of single benches at the corners, each with the command that
made it, are in `doc/design_notes.rst`.
<!-- end of results -->

The transfer of the channel at tt, from `make channel`:

![channel transfer at tt](doc/channel.png)

The drawn core (`make layout-png`):

![zamtic_core layout](doc/zamtic_core.png)

Not yet built, and listed in `signoff/pending`: the real-number model (THD and model
gain rows), the control logic and its flow rows, and two of the four planted faults. The
worst crossing of supply, temperature and passives, ss at 1.62 V and 0 C with the passives
low, misses its headroom and linearity rows with the excitation 5% high; it is pending
too.

## Use

The main job, the whole channel at the typical corner with its transfer plot in
`doc/channel.png`:

    make channel

The tests of the measurement code:

    make test

`make benches` runs every bench once at tt, and `make signoff` the whole sign-off. The
recorded sweeps outside CI are `make crossings` (the crossings of supply, temperature and
passives at both ends of the excitation tolerance, and each block's shortest bench there),
`make skew` (sf and fs) and `make mismatch` (100 samples of the trim search at each
process corner). Each writes its log and an rst table under `build/sweeps/`. They use every
core unless `JOBS=N` is given.

## Operation

The sample phase follows clk high. After en rises the phase generator waits for the next
rising edge of clk, so the first phase is a complete sample phase. Early in it `rst`
clears each input and, through the closed input switch, its gate to vss; the sensor
excitation then steps up, and each gate settles near 0.9 V to a level that follows its
sensor capacitance. The sampling instant is the fall of `p1`. At the amplify edge the
level-shift and trim bottom plates leave vref (`pref` falls) and, by the code, move to vss or stay at vref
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
| rising edge | starts after `rst` releases, which is at most 0.42 us after clk rises (the first cycle after enable at ss, 1.62 V, 70 C), and ends at least 1.2 us before clk falls; the benches start it 0.6 us after clk rises |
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
| vref | input | 0.9 V reference; sampled by the level shift and the trim array, and the bias reference |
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
