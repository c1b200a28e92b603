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
   inp, inn --- zamtic_core: input switches, rst --- gp, gn --- zamtic_core: followers --- outp, outn
                                                     |                                    1 pF each
                                                     +-- zamtic_core: MOS capacitors, pump drivers
                                                     +-- zamtic_shift: level shift to vref or vss
                                                     +-- zamtic_trimdac: trim array to vref or vss
                                                                  ^
   trim0 to trim4 --- zamtic_ctrl: trim register ---- code0 to code4
   clk, en ---------- zamtic_ctrl: enable synchroniser, ready counter ---- ready
   clk, en ---------- zamtic_clkgen ---- p1, pref, p2, p2d, rst (rst also loads the trim register)
   vref, en --------- zamtic_bias ------ vbp (followers), vpump (pump drivers)
```

zamtic_channel is zamtic_analog (every analog block) with zamtic_ctrl. The phase generator
and the bias take en directly; the control logic synchronises it for its own state only.

## Results

The table below is written by `make results` from a whole sign-off run (`make signoff`,
the drawn core extracted and every other block from its schematic) and a run of every
block from its schematic (`make schematic`), side by side. The schematic run leaves out
the trim and drift benches and their 80 mismatch runs, so their rows hold extracted
figures alone. The table comes from a clean-clone `.ci/run` of this revision's circuits
and benches and from `make schematic`. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62
V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C, resistors and capacitors
low) and the project's ss_lowcap (ss, 1.62 V, 0 C, resistors and capacitors low); the
offset rows run at 1.8 V and 27 C at each process corner, and noise at 70 C. Each cell is
the value nearest the row's limit over the samples and excitations that the row names.

<!-- results: written by python/zamtic/results.py from the last signoff runs -->
| row | limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | ss_lowcap schematic | ss_lowcap extracted |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | 1.76 to 2.24 | 2.033 | 1.976 |  |  |  |  |  |  |
| function | 1.76 to 2.24 | 2.033 | 1.976 | 1.924 | 1.876 | 2.152 | 2.082 | 2.164 | 2.095 |
| gain | 1.76 to 2.24 | 2.036 | 1.978 | 1.926 | 1.879 | 2.157 | 2.085 | 2.168 | 2.099 |
| offset_trimmed | -1.0 to 1.0 mV |  | 0.7946 |  | 0.7805 |  | 0.7692 |  |  |
| offset_untrimmed | -24.0 to 24.0 mV |  | -2.331 |  | -2.491 |  | -2.179 |  |  |
| noise | at most 150 uV rms | 98.23 | 92.65 | 107.3 | 99.35 | 90.66 | 86.47 | 105.5 | 97.47 |
| settling | at most 1000 ns | 265.3 | 282.7 | 227.1 | 245 | 316.3 | 332.8 | 245.2 | 261 |
| supply_current | at most 40 uA | 10.22 | 10.34 |  |  |  |  |  |  |
| offset_drift | -5.0 to 5.0 uV/C (stretch) |  | 1.072 |  |  |  |  |  |  |
| stability | at least 60 deg | 69.18 | 69.2 | 66.82 | 66.85 | 71.18 | 71.21 | 72.48 | 72.5 |
| startup | at most 100 us | 64.91 | 64.91 | 64.99 | 64.99 | 9.949 | 9.949 | 64.93 | 64.93 |
| sensor_response | at least 5 mV/% | 10.35 | 10.22 | 10.11 | 9.98 | 10.64 | 10.5 | 10.43 | 10.29 |
| function_excitation | 1.76 to 2.24 | 2.056 | 1.952 | 1.899 | 1.853 | 2.173 | 2.103 |  |  |
| linearity | at most 0.6 mV | 0.1623 | 0.1492 | 0.1592 | 0.1525 | 0.2094 | 0.2206 |  |  |
| linearity_excitation | at most 0.6 mV | 0.2355 | 0.1443 | 0.1565 | 0.202 | 0.3175 | 0.2787 |  |  |
| sample_settling | at most 30 uV | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sample_settling_excitation | at most 30 uV | 0.1 | 0 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| memory | at most 0.15 mV | 0.02 | 0.0015 | 0.1091 | 0.11 | 0.0074 | 0.0345 | 0.034 | 0.014 |
| headroom | at least 0.15 V | 0.5901 | 0.5992 | 0.4058 | 0.4089 | 0.7779 | 0.7938 |  |  |
| headroom_excitation | at least 0.15 V | 0.506 | 0.5179 | 0.3287 | 0.3343 | 0.6867 | 0.7073 |  |  |
| headroom_sample | at least 0.15 V | 0.6124 | 0.6245 | 0.3004 | 0.3105 | 0.9594 | 0.9729 |  |  |
| headroom_sample_excitation | at least 0.15 V | 0.5734 | 0.586 | 0.2625 | 0.2731 | 0.9194 | 0.934 |  |  |
| headroom_crossing | at least 0.15 V |  |  |  |  |  |  | 0.1234 | 0.1368 |
| headroom_crossing_excitation | at least 0.15 V |  |  |  |  |  |  | 0.04635 | 0.05802 |
| linearity_crossing | at most 0.6 mV |  |  |  |  |  |  | 0.4566 | 0.2754 |
| linearity_crossing_excitation | at most 0.6 mV |  |  |  |  |  |  | 4.786 | 3.211 |
| gate_range | at least 0 V | 0.1792 | 0.1792 | 0.1878 | 0.1882 | 0.1699 | 0.1735 | 0.1877 | 0.1881 |
| trim_step | 1.5 to 1.75 mV |  | 1.599 |  | 1.592 |  | 1.589 |  |  |
<!-- end of results -->

The transfer of the channel at tt, from `make channel`:

![channel transfer at tt](doc/channel.png)

The drawn core (`make layout-png`):

![zamtic_core layout](doc/zamtic_core.png)

Not yet built, and listed in `signoff/pending`: the real-number model (THD and model
gain rows), the control logic and its flow rows, and two of the four planted faults. The
worst crossing of supply, temperature and passives, ss at 1.62 V and 0 C with the passives
low, misses its headroom rows at the nominal excitation and with it 5% high, and its
linearity row with it 5% high; these rows are pending too.

## Use

The main job, the whole channel at the typical corner with its transfer plot in
`doc/channel.png`:

    make channel

The tests of the measurement code:

    make test

`make benches` runs every bench once at tt, and `make signoff` the whole sign-off. The
recorded sweeps outside CI are `make crossings` (the crossings of supply, temperature and
passives at both ends of the excitation tolerance, and each block's shortest bench there;
its two parts are also `make crossings-channel` and `make crossings-blocks`), `make skew`
(sf and fs) and `make mismatch` (100 samples of the trim search at each process corner).
Each writes its log and an rst table under `build/sweeps/`. They use every core unless
`JOBS=N` is given.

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
