Zamtic readout channel
======================

Zamtic is the readout channel of a differential capacitive MEMS pressure sensor for a
wearable medical-monitoring chip on SKY130. Each half of the sensor is sampled onto the
gate of an ``nfet_01v8`` MOS capacitor. The capacitor's drain and source are then lifted
from vss to vpump while the gate floats, so the gate capacitance falls from inversion to
depletion and the held voltage rises by about two with no op-amp in the signal path
(discrete-time parametric amplification, after J. P. Oliveira, "Parametric Analog Signal
Amplification Applied to Nanoscale CMOS Wireless Digital Transceivers", PhD thesis,
Universidade Nova de Lisboa, 2010, sections 4.2 to 4.5). A level shift sampled from vref
restores the common mode, PMOS source followers drive 1 pF, a replica bias sets the
follower current and the pump level, and a 5-bit capacitor DAC trims the offset. A small
control block synchronises the enable, holds the trim code in a register and raises ready
once the output can be used.

Block diagram
-------------

.. code-block:: text

                     excitation
                         |
                 sensor Cp, Cn (off chip)
                         |
      inp, inn --- input switches, rst --- gp, gn --- followers --- outp, outn
                   (zamtic_core)             |        (zamtic_core)   1 pF each
                                             +-- MOS capacitors, pump drivers (zamtic_core)
                                             +-- level shift to vref or vss (zamtic_shift)
                                             +-- trim array to vref or vss (zamtic_trimdac)
                                                      ^ code0 to code4
      trim0 to trim4 --- trim register ---------------+
      clk, en ---------- enable synchroniser, ready counter --- ready
                         (zamtic_ctrl, sky130_fd_sc_hd cells)
      clk, en ---------- phase generator (zamtic_clkgen) --- p1, pref, p2, p2d, rst
      vref, en --------- replica bias (zamtic_bias) -------- vbp, vpump

The phase generator and the bias take en directly. The control logic synchronises en for
its own state only, and its trim register loads when rst releases.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - 250 kHz sample clock with 50% duty. High is the sample phase.
   * - en
     - input
     - Enable, active high and asynchronous. Low opens every switch, holds the pump low, turns
       the bias off, clears the trim register to 16 and clears ready.
   * - trim0 to trim4
     - input
     - Trim code in offset binary, trim4 the most significant bit. Code 16 injects nothing.
   * - vref
     - input
     - 0.9 V reference, sampled by the level shift and the trim array and used by the bias
   * - inp, inn
     - input
     - channel inputs, each in series with its sensor capacitor
   * - outp, outn
     - output
     - follower outputs, valid from 1 us after the amplify edge to the end of the amplify phase
   * - ready
     - output
     - High once the bias has settled after enable and a whole sample has been taken. Low while
       en is low.

Operation
---------

The sample phase follows clk high and the amplify phase follows clk low. After en rises,
the phase generator waits for the next rise of clk, so the first phase is a whole sample
phase. Early in it ``rst`` clears each input and, through the closed input switch, its gate
to vss. The sensor excitation then steps up and each gate settles near 0.9 V to a level
that follows its sensor capacitance. The sampling instant is the fall of ``p1``, just after
the fall of clk. At the amplify edge the level-shift and trim bottom plates leave vref and,
by the code, move to vss or stay at vref, and at least 20 ns later the pump drivers lift the
capacitors' drain and source to vpump. The gate capacitance falls, the held difference
grows by about two and the followers drive it out. At the end of the amplify phase the pump
falls first and the bottom plates return after it. The output is read at the end of the
amplify phase.

The trim register takes the trim pins when ``rst`` releases, early in each sample phase,
and holds them through the following amplify phase. A code set on the pins while clk is
low therefore acts from the next amplify phase, and a change of the pins inside an
amplify phase never touches the sample that is held there.

The control logic takes en through a two-stage synchroniser on the fall of clk and counts
four more falls before ready rises, so ready rises at the sixth fall of clk after en rises.
Every flip-flop on clk takes its fall, so no output of the logic changes near a rise of
clk, where the phase generator latches en. en clears every register at once when it
falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - condition
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - power-up
     - en held low from the start of the supply ramp until at least two clk cycles after vdd
       reaches 1.62 V
   * - clk
     - 250 kHz, 50% duty, edges of 5 ns or faster (the benches drive it through 1 kOhm)
   * - vref
     - 0.9 V from a source of 1 kOhm or less, constant over temperature and supply
   * - load on vref
     - 0.58 to 0.67 uA on average, 2.3 to 2.7 pC a cycle, drawn by the level-shift and trim
       bottom plates as they return to vref at the start of each sample phase. With a 1 kOhm
       source, vref falls by up to 0.71 V for some 50 ns there and by 18 to 23 mV as the
       excitation rises (``signoff sim signoff/zamtic.toml idd startup`` at the four
       corners). vref must have recovered before ``p1`` falls.
   * - sensor
     - two 2 pF capacitors changing in opposite sense by x (full scale near x = 15%), each in
       series with its input
   * - excitation step
     - 3.05 V from 0 V, plus or minus 5% (2.8975 to 3.2025 V), driving the sensor's common
       electrode through 10 kOhm in series with each capacitor, with edges of about 200 ns
   * - excitation timing
     - The rise starts 0.6 us after clk rises, as in every bench, and ends at least 1.2 us
       before clk falls. ``rst`` has released by then at every corner and crossing run
       (Timing). An earlier start was not run. The fall lies within the amplify phase while
       ``rst`` holds (the benches start it 1.0 us after clk falls). The excitation is held low
       while en is low.
   * - input range
     - 300 mVppd differential at the sampled inputs (plus and minus 150 mV of v(inp) - v(inn))
   * - output load
     - 1 pF on each output
   * - trim pins
     - changed while clk is low

Timing
------

Times are from the edges of clk at the pin, at half the supply. The release of ``rst``, in
every whole sample phase with the first after each enable, the pump lift after each fall of
clk and the shortest pump delay come from the phase generator's block bench at the four
corners (``signoff sim sweeps/corners.toml clkgen --corner tt,ss_cold,ff_hot,ss_lowcap``) and
at the 17 crossings of process, supply, temperature and passives (``make
crossings-blocks``). ``rst`` releases earliest at ff, 1.98 V, 0 C in the first sample phase
after an enable, and latest at ss, 1.62 V, 70 C in the later ones, where ``p1`` follows clk
by about 105 ns. The others come from the runs named in the electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - quantity
     - min
     - max
     - unit
   * - clk period
     - 4
     - 4
     - us
   * - sample phase (clk high)
     - 2
     - 2
     - us
   * - ``rst`` release, and the trim register's load, after clk rises
     - 0.186
     - 0.481
     - us
   * - pump lift (``p2d`` rising) after clk falls
     - 42
     - 104
     - ns
   * - pump lift after the bottom plates move (``p2`` to ``p2d``)
     - 22
     -
     - ns
   * - output within 0.2% of its final value after the pump lift (``p2d`` at 0.9 V)
     -
     - 337
     - ns
   * - output valid, from the amplify edge to the end of the amplify phase
     - 1
     - 2
     - us
   * - ready rises after en rises (the sixth fall of clk)
     - 20
     - 24
     - us
   * - ready falls after en falls
     -
     - 2
     - ns
   * - en held low after vdd reaches 1.62 V
     - 8
     -
     - us

Trim procedure
--------------

The offset is trimmed once for each part at 1.8 V and 27 C, with the sensor at its
reference pressure, by a successive approximation over the code. Each trial takes one clk
cycle: the output is read at least 1 us after the amplify edge, the next code is set on the
pins before the amplify phase ends, the register takes it as ``rst`` releases in the next
sample phase, and the amplify phase that follows shows its effect.

1. Raise en with code 16 on the pins and wait for ready.
2. Read the differential output at code 16. If it is above zero, the search keeps codes 0 to
   15, else codes 16 to 31.
3. For the weights 8, 4, 2 and 1 in turn, add the weight to the code, read the output of the
   amplify phase that follows, and keep the weight if the output is at or below zero.
4. Read the codes on either side of the result and keep the one whose output is nearest
   zero.

The code is then held on the pins. The step between codes is 1.5 to 1.75 mV at the input,
and the span is at least 24 mV down and 22.5 mV up from the untrimmed offset, so the
trimmed offset is within half a step plus the array's nonlinearity.

Electrical characteristics
--------------------------

Each figure is the least, the typical (tt) and the greatest over the corners tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, passives high), ff_hot (ff, 1.98 V, 70 C, passives low)
and ss_lowcap (ss, 1.62 V, 0 C, passives low), at the nominal excitation, unless its
conditions say otherwise. "Extracted" means transistors, with the drawn core extracted and
every other block from its schematic. "Model" means the real-number model
with its parameters from block simulations of the extracted core at the corner. Unless a
row names another run, the figures come from ``make signoff`` (the run that CI makes), whose
values are in ``build/signoff/zamtic/spec/values.csv``.

.. list-table::
   :header-rows: 1
   :widths: 24 22 8 8 8 12 8 10

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - unit
     - from
   * - differential gain, input to output
     -
     - 1.879
     - 1.978
     - 2.099
     - 1.76 to 2.24
     -
     - extracted
   * - gain of the channel with the logic acting
     - seven levels over full scale
     - 1.876
     - 1.975
     - 2.095
     - 1.76 to 2.24
     -
     - extracted
   * - gain at the ends of the excitation
     - 2.8975 and 3.2025 V, tt, ss_cold, ff_hot
     - 1.852
     - 1.952
     - 2.102
     - 1.76 to 2.24
     -
     - extracted
   * - deviation from a straight line
     - seven levels over full scale
     - 0.094
     - 0.094
     - 0.320
     - 0.6
     - mV
     - extracted
   * - deviation from a straight line, excitation ends
     - tt, ss_cold, ff_hot
     - 0.117
     - 0.128
     - 0.209
     - 0.6
     - mV
     - extracted
   * - deviation from a straight line, excitation 5% high
     - ss_lowcap
     -
     -
     - 3.21
     - 0.6 (not met)
     - mV
     - extracted
   * - THD at 300 mVppd differential
     - coherent record of 1024 samples
     - -67.4
     - -67.4
     - -60.8
     - -50
     - dBc
     - model
   * - THD at 300 mVppd, excitation ends
     - tt, ss_cold, ff_hot, and ss_lowcap 5% low
     - -68.3
     - -66.4
     - -63.8
     - -50
     - dBc
     - model
   * - THD at 300 mVppd, excitation 5% high
     - ss_lowcap
     -
     - 
     - -43.3
     - -50 (not met)
     - dBc
     - model
   * - model gain against the transistors
     - same corner, nine levels
     - 0.089
     - 0.135
     - 0.135
     - 2
     - %
     - model
   * - input offset after trim
     - 20 samples at each of tt, ss_cold, ff_hot, 1.8 V, 27 C
     - -0.766
     -
     - 0.799
     - -1 to 1
     - mV
     - extracted
   * - input offset at code 16, mean plus and minus 3 sigma
     - as above
     - -2.49
     - -2.33, 2.15
     - 2.27
     - -24 to 24
     - mV
     - extracted
   * - trim step, averaged over the codes
     - as above
     - 1.591
     - 1.600
     - 1.602
     - 1.5 to 1.75
     - mV
     - extracted
   * - input-referred noise per sample
     - 70 C, estimated from .noise in frozen phases
     - 90.0
     - 92.7
     - 98.6
     - 150
     - uV rms
     - extracted
   * - settling to 0.2% after the pump lift
     - full-scale step into 1 pF, from ``p2d`` at 0.9 V
     - 248
     - 285
     - 337
     - 1000
     - ns
     - extracted
   * - one-sample memory
     - first reading after a full-scale step against the second
     - 0.0011
     - 0.0011
     - 0.108
     - 0.15
     - mV
     - extracted
   * - supply current
     - tt, pump, clock drivers and logic included
     -
     - 10.38
     -
     - 40
     - uA
     - extracted
   * - power-down current, clock running
     - en low, clock and excitation running (``signoff sim signoff/zamtic.toml powerdown
       --corner tt,ss_cold,ff_hot,ss_lowcap``)
     - 25.5
     - 38.1
     - 415
     - 1000
     - nA
     - extracted
   * - power-down current, clock stopped
     - en low, clock held low, excitation running (same run)
     - 3.0
     - 6.5
     - 349
     - 1000
     - nA
     - extracted
   * - supply current at the other corners
     - ``signoff sim signoff/zamtic.toml idd --corner ss_cold,ff_hot,ss_lowcap``
     - 9.47
     -
     - 12.45
     -
     - uA
     - extracted
   * - offset drift after trim
     - 20 samples at tt, trimmed at 27 C, 0 to 70 C
     - -0.40
     -
     - 0.72
     - -5 to 5 (stretch)
     - uV/C
     - extracted
   * - phase margin of the bias loops
     -
     - 66.8
     - 69.2
     - 72.5
     - 60
     - deg
     - extracted
   * - start-up from the supply ramp
     - supply over 10 us, en raised at 21 us
     - 26.0
     - 30.0
     - 30.0
     - 100
     - us
     - extracted
   * - ready after the bias has settled
     - same run
     - 12.0
     - 12.0
     - 16.0
     - at least 0
     - us
     - extracted
   * - readings while ready is high, from the settled one
     - after the first enable and after the re-enable
     - 0.065
     - 0.095
     - 0.115
     - 0.6
     - mV
     - extracted
   * - follower current-source headroom, end of the amplify phase
     - full-scale output, tt, ss_cold, ff_hot
     - 0.409
     - 0.599
     - 0.794
     - at least 0.15
     - V
     - extracted
   * - as above, excitation 5% high
     - tt, ss_cold, ff_hot
     - 0.334
     - 0.518
     - 0.707
     - at least 0.15
     - V
     - extracted
   * - as above, nominal and 5% high excitation
     - ss_lowcap
     - 0.058
     -
     - 0.137
     - at least 0.15 (not met)
     - V
     - extracted
   * - headroom at the sampling instant
     - full-scale input, tt, ss_cold, ff_hot, both excitations
     - 0.273
     - 0.586
     - 0.974
     - at least 0.15
     - V
     - extracted
   * - sensor response
     - 2 pF sensor, per percent of x
     - 9.98
     - 10.22
     - 10.50
     - at least 5
     - mV/%
     - extracted
   * - floating gate inside vss - 0.2 V to vdd + 0.2 V
     - whole run through an en toggle, margin
     - 0.169
     - 0.178
     - 0.188
     - at least 0
     - V
     - extracted
   * - sampled gate from its input before the sampling edge
     - every level, both excitations
     - 0
     - 0.1
     - 0.1
     - 30
     - uV
     - extracted
   * - spread of readings of one input
     - trim search (60 samples), drift and channel benches
     - 0
     -
     - 8.3
     - 10
     - uV
     - extracted
   * - vref kick as the excitation rises
     - 1 kOhm source
     - 18.3
     - 20.7
     - 22.5
     -
     - mV
     - extracted
   * - vpump dip after the pump lift
     -
     - 19.5
     - 24.9
     - 31.3
     -
     - mV
     - extracted
   * - logic testbench failures, unknown outputs after reset
     - Icarus
     -
     - 0, 0
     -
     - 0, 0
     -
     - RTL
   * - setup and hold slack of the routed logic
     - slow and fast corners, 5% derate (``make flow``)
     -
     - 249.7, 0.162
     -
     - at least 0
     - ns
     - routed logic
   * - routing and DRC violations of the routed logic
     -
     - 
     - 0
     -
     - 0
     -
     - routed logic

Unmet figures
-------------

At ss, 1.62 V, 0 C with the passives low (ss_lowcap) the held common mode is highest, and
the follower current source keeps 0.137 V at full-scale output at the nominal excitation
and 0.058 V with the excitation 5% high, against 0.15 V. With the excitation 5% high the
transfer there bends by 3.21 mV and the distortion at 300 mVppd is -43.3 dBc from the model
and -43.5 dBc from a 64-sample sine through the transistors (``make model-sine``), against
-50 dBc. Three attempts to hold this corner with a fixed level shift are recorded in the
design notes, and the rows stay in ``signoff/pending``. The cure is a common-mode
calibration of the level shift, which is not in this revision. Every other figure of the
table is met at every corner.

Curves
------

The transfer and its deviation from a straight line at each corner, from the whole channel
with the logic acting (``make plots``):

.. image:: transfer.png

The model's output spectrum at tt with a coherent 300 mVppd sine, 8192 samples (``make
model-record``):

.. image:: model_spectrum.png

The offset that each trim code adds, and the step from the code below, at each corner's own
supply, from the trim array's block bench (``make plots``). At 1.62 V the lowest codes' steps
fall to 1.31 mV, where the vref switches are weakest. The trim is made at 1.8 V, where the
steps lie within 0.01 LSB of their average:

.. image:: trim_codes.png

The output after a full-scale step at ff_hot, the slowest corner, and its error from the
final value against the 0.2% band (``make plots``):

.. image:: settling.png

The parts of the input-referred noise at 70 C at each corner, estimated from .noise in
frozen phases (``make plots``):

.. image:: noise.png

The drawn core, 7,323 um2 (``make layout-png``):

.. image:: zamtic_core.png

.. include:: sweeps.rst
