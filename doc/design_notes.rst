Design notes
============

Each entry is a failure met while the channel was built, with its cause and its fix.
Figures name the run that showed them. Runs marked as development runs were made on
copies of the decks outside the repository and are not kept.

Sampled input independent of the sensor
---------------------------------------

With the sensor capacitors charged from the excitation through 10 kOhm and the gate
tracking that node for 1.9 us, both gates settled to the excitation level whatever the
capacitance, so the output carried no pressure at all. The sensor capacitors now sit in
series with the inputs. Early in the sample phase ``rst`` clears each input and, through
the closed input switch, its gate to vss. The bench then steps the excitation by 3.05 V,
which leaves the gates near 0.9 V, and the differential input follows the capacitance
difference. The channel bench prints the sensitivity as ``sensor_mv_per_pct`` (10.7 mV
of differential input for each percent of x at tt in the sign-off run). A full scale of plus and minus
150 mV needs x of about 15%, so a sensor that moves by 10% uses two thirds of the range.

Trim array left out of the gain budget
--------------------------------------

The 64 trim units add about 0.63 pF to each held gate, which the first gain budget did
not hold. The array's bottom plates now sit at vref in the sample phase and move to vss
or vtrim with the level shift, so the array does part of the shift. The MOS capacitor
was sized with the array and the shift capacitor in place, from the C-V bench
``benches/blocks/mpa_cv.sp``, which gives 150.5 fF for one 5 by 4 um finger inverted at
0.9 V and 31.4 fF depleted at 0.75 V with the pump at 1.2 V (tt). 26 fingers a side with
a 1.47 pF shift capacitor give a held gain of 2.06 at tt (``gain.held_gain`` in the
sign-off run).

Floating gate above the supply before the shift
-----------------------------------------------

With the pump lifted first and the bottom plates moved 20 ns later, the gate of the
full-scale side reached 1.88 V at ss_cold before the shift brought it down, 60 mV above
vdd plus 0.2 V (development run of the core with bench-driven phases). The re-inverting
channel clamps the gate near vpump plus the threshold. The order is now reversed: at
the amplify edge the bottom plates move first (``p2``) and the pump lifts at least 20 ns
later (``p2d``), and at the end of the amplify phase the pump falls before the bottom
plates return. The final held voltage depends only on the end state, so the gain is
unchanged (2.049 before and after at tt in the same development run), and the gate now
stays between 0 and 1.12 V at all three corners.

Sensor model dead after a second transient
------------------------------------------

The sensor's moving part is a behavioural current ``ddt(C x v)``. In the drift bench,
a second ``tran`` in the same run left that current at zero, so both gates saw the same
input. A ``reset`` before each new transient restores it. Because ``reset`` also clears
``option temp`` and ``alter``, both are applied after it.

Time step too coarse for the sampled input
------------------------------------------

With a 20 ns step ceiling the sampled input of the channel bench was off by up to 20% at
half scale (0.096 V against 0.080 V), although the gain from the sampled input stayed
near 2.02. A 5 ns ceiling agrees with a 2 ns one within 0.1%, at 1.7 s of CPU for each
4 us cycle of the whole channel against 2.9 s at 2 ns (development runs at tt).

Trim step over the corners
--------------------------

The first cut's trim units were plain 3 by 3 um MIM capacitors switched between vref,
vtrim and vss. The input-referred step is 2 vtrim Cu / Ctot1, and the MIM moves by about
11.5% with its corner while Ctot1, two thirds of it the MOS capacitor's oxide, moves by
about 4%. The step of 20 samples therefore ran from 1.37 mV at ff to 1.84 mV at ss, and
the worst trimmed offset at ss was -0.888 mV. Each unit is now a 3.28 um MIM capacitor in
series with a 0.495 by 2 um pfet held in accumulation, whose oxide does not move with
corner, so the unit moves about as Ctot1 does. The drive node of a unit is held at vref or
falls to vss at the amplify edge, so no vtrim divider is needed, and 21 plain units a side
keep the array's share of the level shift. The middle nodes are cleared to vref while rst
and p1 both hold. The units were scaled up by 6.6% when the capacitor grew to 28 fingers.
The average step over the whole code range was then 1.611 mV at tt, 1.601 mV at ss_cold and
1.615 mV at ff_hot, with a span of -25.6 to +24.0 mV or more (``signoff sim
signoff/zamtic.toml trim --corner tt,ss_cold,ff_hot --samples 0``). The ``trim_step`` row
holds every sample between 1.5 and 1.75 mV.

Two faults of the new array were met on the way. The middle nodes were first cleared by
minimum plain pfets, which pass 0.9 V poorly at ss, 0 C, and the first output after a
full-scale step differed from the second by 4.07 mV. lvt pfets cleared them, but their
leakage in the amplify phase, from the middle nodes to the clear node held at vref, followed
the held level and bent the transfer by 1.14 mV at ff_hot. The clear node was then driven
only while rst and p1 both hold and floated behind two off switches in the amplify phase. The
residual at ff_hot was then 0.40 mV, and the memory at ss_cold with the excitation 5% high
0.136 mV, close to its 0.15 mV limit (``signoff sim`` of the channel and settle benches).

In the sign-off run of that revision the residual at ff_hot with the excitation 5% high was
0.68 mV, over the 0.6 mV limit. The differential output drooped toward zero in each hold,
by 2.35 mV at full scale. The middle nodes sit 0.1 to 0.5 V below vdd in the amplify phase,
where an lvt pfet of 0.35 um with its gate at vdd leaks 3.5 nA at ff, 70 C (a DC check of
one device), and the units of a side leaked into each other through the shared clear node.
Three attempts were recorded with ``signoff sim signoff/zamtic.toml channel --corner ff_hot
--at excitation=3.2025`` and the settle bench at ss_cold. Pfets of 0.5 um gave 0.59 mV.
Pfets of 1 um gave 0.35 mV, but a memory of 0.168 mV at ss_cold, because their 280 kOhm
slows the clear. Pfets of 1 um three times as wide gave 0.88 mV, since the drain junctions,
biased only 0.1 to 0.5 V in the n-well at vdd, add a capacitance on the middle nodes that
moves with the signal. Each middle node now has its own lvt nfet to vref, 0.84 by 0.35 um a
unit, with its gate on rst and p1 together. In the amplify phase its gate is 0.9 V or more
below both terminals and its drain junction is reverse biased by more than 1 V. The
residual at ff_hot with the excitation 5% high is now 0.22 mV, the memory at ss_cold 0.110
mV (0.116 mV with the excitation 5% high), and the average trim step 1.586 to 1.600 mV in
two samples at ss_cold and ff_hot (the same ``signoff sim`` commands).

Stability bench held at 1 ns steps
----------------------------------

In the whole sign-off the stability bench took 1319 s at ff_hot and 358 s at tt, against
14 to 28 s at ss, and the replica-load fault ran it again, so it made up 25 minutes of the
check on its own. After the 10 mV vref step the trapezoid rule held the time step near 1 ns
for the remaining 40 us, with no ringing in the waveform. With Gear integration the bench
runs in 12 s at every corner, vbp and vpump settle to the same levels within 10 uV, and the
phase margin, which comes from the AC analysis, is unchanged (``signoff sim
signoff/zamtic.toml stability``).

Races of the enable in the phase generator
------------------------------------------

With the new phase order, an en edge that landed next to a clock edge could let p1 and
pref both start, or cut p2 to a runt that left the delay stage half charged. p1 and pref
now block each other at their early nodes, pref waits for the release of p2 as well as
its fall, and p2 waits for the clock request as well as for p2d. A sweep of the en edge
in 1 ns steps up to 100 ns after each clock edge, and in 0.25 ns steps around it, found
no overlap above 0.12 mV at tt, ss_cold and ff_hot (development runs of
``benches/blocks/clkgen.sp``). The l = 20 um limiters are 0.5 um wide, because
``nfet_01v8`` at 0.42 by 20 um does not converge at ss.

The first sample phase after enable still sampled nothing: p1 started as soon as en rose,
rst cleared the inputs while the excitation was already high, and the first amplify edge
drove both floating gates to -0.50 V at every corner. The gate range of the channel bench
began at 24 us and missed it. The phase generator now starts from a master-slave flip-flop
that takes en at the next rise of clk and clears at once when en falls, so the first phase
is a whole sample phase, while rst follows en and holds the inputs at vss until then. The
block bench raises en at eleven places in the clock period and drops it at ten. It counts
no early amplify edge and no short sample phase at tt and the 17 crossings, where the old
netlist gave 26 and 5 at tt (``benches/blocks/clkgen.sp``, plain ngspice runs with the kit
includes that signoff writes). The channel bench now measures the gate range from time
zero through an en toggle. The p2 to p2d delay was 19.3 ns at ff, 1.98 V, 0 C, the fastest
crossing and not the corner it had been sized at, and is now 22.3 ns or more everywhere.
After each enable rst releases 192 to 412 ns after p1 rises, latest at ss, 1.62 V, 70 C.

Enable flip-flop lost en at a clock edge
----------------------------------------

In the sign-off run of this revision before the fix, the trim bench at tt, sample 1, kept
rst high and p1 low for the first 40 us, so both cycles that the search reads for its gain
held the same input and the post stopped. The master latch of the enable flip-flop had its
keeper clocked by clk and its local copy. While the two crossed at a clk rise, the keeper's
pull-up was on and its pull-down off, so the master node was driven one way only, and with
that sample's mismatch and the 5 ns step ceiling it flipped to low at every clk rise. At a
1 ns ceiling the same sample started at 4.5 us. Both keepers are now weak inverters that are
always on (``zamtic_clkgen_keeper``, 0.42 by 1 um pfet and 0.42 by 2 um nfet), which the
clocked inputs overdrive by four times or more. The same sample now starts at the first clk
rise after en (``signoff sim signoff/zamtic.toml trim --corner tt --samples 2``), and the
phase generator's block bench still counts no early amplify edge and no short sample phase
at tt, ss_cold, ff_hot and ss_lowcap (``signoff sim sweeps/corners.toml clkgen``).

Noise bench held at the wrong level
-----------------------------------

The floating gates of the noise bench were given their DC level through 1 TOhm
resistors. Junction leakage at 70 C then pulled the sampled gate from 0.9 V to 0.72 V,
and the held state used a fixed 0.75 V for every corner. The resistors are now 1 GOhm,
which keeps the leakage drop under 1 mV, and the held level comes from one amplify edge
simulated at the corner: 0.86 V at tt, 0.77 V at ss_cold and 0.95 V at ff_hot, all at
70 C. The gain estimate from the capacitance ratio is then 2.02, 1.91 and 2.15, against
2.02, 1.96 and 2.16 from the channel bench (``signoff sim`` of the noise bench at each
corner).

Offset drift above the stretch target
-------------------------------------

After the phase order changed, the trimmed offset drift of the worst of 20 samples at tt
was 5.50 uV/C against the stretch target of 5 uV/C (two samples outside). Before the
change it was -3.83 uV/C. With the trim array's final clear switches, which no longer leak
from the held nodes at 70 C, the worst of the 20 samples is 1.91 uV/C (``signoff run
signoff/zamtic.toml``, the whole sign-off of that revision). With the trim and drift benches
reading from cycle 2 under Gear integration at 50 ns, the 20 samples at tt lie between -0.51
and +1.07 uV/C (the latest clean-clone ``.ci/run``). The row is a stretch row, printed and
not gated.

Input switches at the slow corner
---------------------------------

At ss, 1.62 V, 0 C the first cut's input transmission gates (nfet 1 um, pfet 2 um) were
100 to 140 kOhm between 0.8 and 0.9 V, because the nfet's threshold rises with body effect
and the pfet's is near 1 V. With about 6 pF on the gate the lower input was still falling
at the sampling edge, and the channel's transfer bent by 4.9 mV at ss_cold. The switches
are now a standard nfet of 4 um and a pfet_01v8_lvt of 8 by 0.35 um, at most 3.9 kOhm
from 0.6 to 1.2 V at any corner and crossing (development deck of the gate alone). An lvt
nfet would conduct better but leaks 0.36 nA when off at ff, 70 C, which droops the held
gate. The dummies stay half size. The channel bench now prints the distance of each gate
from its input just before the sampling edge (``sample_error_uv``, under 1 uV at every
corner) and the residual over seven levels (``residual_mv``).

Bottom plates still settling when the reset releases
----------------------------------------------------

The charge on each floating input node is fixed when ``rst`` releases, so every
capacitor plate that faces it must have settled by then. Pulling the gate to vss at the
start of the sample phase kicks the level-shift bottom plate by a step that follows the
previous held voltage, and the first cut's plain transmission gate to vref could not
restore it in time at ss_cold. The first output after a full-scale step then differed
from the second by 0.61 mV (settle bench at ss_cold with the excitation 5% high). The
plates now return through lvt devices (nfet 4 um, pfet 8 by 0.35 um), and the difference
is 0.002 mV in the same run. The new trim array met the same fault at its middle nodes,
which minimum plain pfets cleared too slowly (4.07 mV). lvt pfets mended it, and lvt nfets
now clear them (see the trim step entry).

Follower headroom at the sampling instant
-----------------------------------------

The sampled gates sit at about 0.3 times the excitation step, so at ss, 1.62 V, 0 C with
the step 5% high the full-scale gate is near 1.0 V at the sampling instant. With the first
cut's follower (pfet_01v8_lvt, 84 by 1 um, 6 uA, Vsg 0.57 V) the current source was left
0.11 V, below its saturation voltage. A follower of 168 by 1 um at 4 uA gave 0.124 V. The
follower is now 168 by 0.5 um in 24 fingers at 2 uA, where Vsg is 0.38 V, and the headroom
is 0.25 V in the same case. The shorter fingers lower the follower's gain from 0.98 to
0.967 and the weaker current lengthens the settling from about 150 ns to 230 to 300 ns,
well inside the 1 us limit. The current source is four 5 by 2 um fingers a side so that
the two sides interleave in pairs, and the replica and the bench diodes use the same
fingers. A 5 by 1 um bench diode against the 2 um sources set 1.38 uA instead of 2 uA.

Replica load and the reference loop
-----------------------------------

With the follower at half its first current, the replica follower's load was first scaled
to half of the 1 pF output load. That put a pole at the replica node near the reference
loop's crossover and the phase margin fell to 52 deg at tt. The load is 0.17 pF, which the
replica does not need for its operating point, and the margin is 69.5 deg at tt, 67.4 deg
at ss_cold and 71.4 deg at ff_hot (``signoff sim signoff/zamtic.toml stability``). The
slip is kept as the planted fault ``replica_load``.

Gain after extraction
---------------------

Extraction of the drawn core adds about 50 fF of wiring to each held gate and lowers the
gain by 2.5 to 3.3% (core bench, schematic against extracted). With 26 capacitor fingers
the channel would have sat near 1.78 at ss_cold with the excitation 5% low, against the
lower limit of 1.76. The capacitor has 28 fingers a side, and the channel gain with the
extracted core and the first trim array was 1.863 at ss_cold with the excitation 5% low and
2.111 at ff_hot with it 5% high (``signoff sim signoff/zamtic.toml channel`` at each
corner). With the final trim array it is 1.99 at tt (``make channel``) and 2.08 at
ff_hot (``signoff sim`` of the channel bench), at the nominal excitation. At ss_cold it was
1.89 with the array before its last change, in a clean-clone CI run that was stopped after
its channel runs; the final array has not been run there.

Held common mode at the worst crossing
--------------------------------------

The held common mode follows the excitation (0.6 V for each volt of step) and the MIM
corner, so it is highest at ss, 1.62 V, 0 C with the passives low and the excitation 5%
high. There the output current source is left 0.046 V at full scale and the transfer
bends. Three attempts were recorded (``signoff sim sweeps/corners.toml settle --corner
ss_1v62_0c_low --at excitation=3.2025`` and the channel bench at ss_cold and ff_hot).

.. list-table::
   :header-rows: 1

   * - attempt
     - headroom at the crossing
     - what it cost
   * - follower 168 by 0.5 um at 2 uA (kept)
     - 0.039 V
     - nothing; it mends the sampling instant at the locked corners
   * - level-shift capacitor 29 by 29 um instead of 27 by 27 um
     - 0.144 V
     - gain 1.760 at ss_cold with the excitation 5% low, on the limit before extraction
   * - level-shift plates sampled at vpump (1.2 V) instead of vref
     - 0.159 V
     - the regulator's recovery moves the sampled gates by 21 uV and the inputs by
       30 uV in the last 100 ns at ss_cold, and the residual at ff_hot grows to 0.39 mV

No fixed shift holds both this crossing and the gain at ss_cold with the passives high and
the excitation low, which differ by 0.43 V in held common mode. The fix is the loop that
the architecture keeps in reserve: a sampled loop that sets the level-shift plates'
sample-phase level from the output common mode once a cycle, with the follower current
fixed. The crossing stays in ``signoff/pending`` as the rows ``headroom_crossing`` and
``linearity_crossing`` at the project's fourth corner, ss_lowcap.

Sensor model not charge-exact
-----------------------------

The sensor's moving part was a ``ddt()`` current, whose charge drifts with the tolerance
settings: 114.55 mV at the default reltol and 130.0 mV at 1e-5 against 114.45 mV from
charge sharing, in a deck of the sensor alone. Each sensor capacitor is now a charge-form
capacitor, ``q = 2p (1 + x) v``, which gives 114.447 mV at both tolerances. The deck is
``tests/cases/sensor_alone.sp`` and ``tests/test_sensor.py`` checks it.

Follower gate bars at L = 0.5 um
--------------------------------

The layout script ran the followers' metal-1 gate bars a fixed 0.48 um past the last
gate, half the generator's contact metal at L = 1 um. At 0.5 um the finger pitch is 0.79 um
and the bar came within 0.08 um of the dummy's gate pad (8 KLayout and 52 Magic spacing
errors). The bars now end at the outer pad, computed from the generator's own contact
rule for any length.

Analysis time
-------------

ngspice's ``rusage time`` reports analysis time, which is elapsed time and runs above the
CPU time when the machine is loaded (19.3 s against 15.6 s of CPU in one run of the first
cut). The column that CI prints (``python -m zamtic.runtime``) is therefore called wall
time.

Bench windows and integration
-----------------------------

The whole check took 65 minutes on 8 cores in a clean-clone run, against the 30-minute
aim. The trim and drift benches read from cycle 6 and the channel bench from cycle 7,
while the bias settles within two cycles of enable. In development runs of the trim deck
at a fixed code and zero input, the output at cycle 2 was within 3 uV of its value at
cycle 6 at tt, ss and ff at 1.8 V, and at tt at 0 and 70 C. At ss_cold it was within 27 uV
at cycle 2 and 1 uV at cycle 4. The trim and drift benches, which run at 1.8 V, now read
from cycle 2, the channel and gain benches from cycle 3, and the settle bench steps the
input after cycle 4 and reads cycles 5 and 6. The supply current is the average of cycles
3 to 6. Two trim samples at tt read the same trimmed offset within 0.4 uV from cycle 2 at
50 ns as from cycle 3 at 20 ns, and two drift samples the same drift within 0.03 uV/C
(``signoff sim signoff/zamtic.toml trim --corner tt --samples 2`` and the same for drift).
The trim search no longer reads the neighbours of its result again: every code that it can
end on, and the code above it, has been read by the search itself or by the span readings.

The step ceiling and the integration method were set by comparing runs of the same deck.
With the trapezoid rule at 5 ns the inputs of the trim bench at ss_cold, sample 1, read
-43 to +29 uV at zero input from one cycle to the next, where Gear integration at 5 to 50
ns reads -26 to -28 uV, and the outputs agree within 3 uV. The channel bench at tt with
the excitation 5% low gave a residual of 0.317 mV with the trapezoid rule at 5 ns, and
0.140 mV with Gear at 5 ns and at 2 ns, but 0.169 mV at 10 ns and 0.177 mV at 20 ns. In
the settle bench at tt the memory was 0.0015 mV with the trapezoid rule at 1 ns and 0.0018
mV with Gear at 1 ns, but 0.017 and 0.032 mV with Gear at 2 and 5 ns and 0.115 mV with the
trapezoid rule at 2 ns. Large swings need the fine step. At ss_cold, where the memory is
real, the two methods at 1 ns differ: 0.110 mV with the trapezoid rule and 0.087 mV with
Gear; the bench keeps the trapezoid rule, the larger of the two. The trim and drift
benches now run Gear at 50 ns, the channel bench Gear at 5 ns, the gain bench Gear at 20
ns, and the settle bench the trapezoid rule at 1 ns as before. One trim sample at tt took
111 s of analysis on a quiet machine from cycle 3 at 20 ns, where it took 200 s before
(development runs of the deck that ``signoff sim`` writes). The rows that name both ends
of the excitation tolerance now run only the two ends, and the nominal excitation is
judged on the default run, which the locked rows need anyway, so the channel and settle
benches no longer run it twice. The drift bench resets the circuit before each
temperature. ngspice's ``option`` listing shows the trapezoid rule after a ``reset``, but
the runs keep the deck's Gear: an explicit ``option method = gear`` after the reset gave
the same drift.txt to the last digit in two samples at tt (development run of ``signoff
sim signoff/zamtic.toml drift --corner tt --samples 2``), so the bench has no such line.

Figures of this revision
------------------------

The whole sign-off of this revision ran as ``.ci/run`` on a clean clone, with an empty HOME,
the core extracted and 20 mismatch samples a corner where a row has samples. It ended in
SIGNOFF OPEN, with only the pending rows failing, and zamtic_core in SIGNOFF PASS. The
replica-load fault was caught by the stability row and the finger fault by LVS. Its
figures, beside those of ``make schematic``, are the results table of ``README.md``. Noise
is estimated from .noise in frozen phases at 70 C.

The whole check took 47.8 minutes in a clean-clone run on an earlier 8-core machine, with
three trim runs of ``make mismatch`` sharing the cores for its first 20 minutes, and 44.6
minutes there in a second run with nothing else on the cores. Its benches took 19,120 s of
analysis in all, against 25,300 s in the run of the revision before. On the 8-core machine
of the latest run, with nothing else on the cores, the same decks took 8,201 s of analysis
and the whole ``.ci/run`` of a clean clone, with an empty HOME, took 21.4 minutes, under
the 30-minute aim. A second such run, of the revision that records the block benches at
the crossings, took 17.4 minutes. A trim run took 53 s on average in the 21.4-minute run
against 147 s on the earlier machine, so the machine, not the benches, made most of that
difference. The benches of the 21.4-minute run took, in wall time of analysis:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - in all (s)
     - worst run (s)
   * - trim
     - 60
     - 3,153
     - 67
   * - channel
     - 12
     - 1,817
     - 167
   * - settle
     - 8
     - 1,398
     - 182
   * - drift
     - 20
     - 1,217
     - 75
   * - startup
     - 4
     - 347
     - 95
   * - gain
     - 4
     - 165
     - 45
   * - idd
     - 1
     - 47
     - 47
   * - stability
     - 4
     - 34
     - 9
   * - noise
     - 4
     - 24
     - 7
   * - core (zamtic_core)
     - 3
     - 47
     - 17

The runs with an excitation at the ends of its tolerance start last, so the check ends
with channel and settle runs. The control logic at transistor level and the model bench
will add to these times.

The start-up figure is 9.9 us at ff_hot but 65 us at tt, ss_cold and ss_lowcap, against
the 100 us limit and the 50 us budget. At ss the bias is settled by 10.2 us, but vpump is
still more than 1% off 1 us after each lift of the 28-finger capacitors, so the figure is the last lift before the clock stops rather than a
start-up time. The regulator's recovery at ss, not its start-up, misses the budget.

The noise, 86.5 to 99.3 uV, misses the 90 uV budget at three corners, though it meets the
150 uV limit. The charge frozen when the input reset opens (57 to 65 uV) and the tracking noise of the
sensor's resistance and the input switch (51 to 59 uV) are the larger parts. Both fall
with the sample-phase capacitance, which the gain and the sensor's range fix. The estimate
integrates the reset noise from 1 Hz, so it also counts noise that varies far slower than
one sample. The budget is not met and is left as it is.

Crossings
---------

``make crossings`` runs the channel and settle benches at the 17 crossings of process,
supply, temperature and passives at both ends of the excitation tolerance, 68 runs, and
then each block's shortest bench at the same crossings. On this revision its first part
ran in full. The target then stopped, because the missed rows failed the first command
before the block benches began; it now runs both parts and fails at the end, and each part
has a target of its own. The block benches ran later on the same circuit as ``make
crossings-blocks``, 85 runs in 23.6 minutes on 8 cores. Each place below is named
as the crossing and the excitation. The tables are the ones that the target writes to
``build/sweeps/crossings.rst`` and ``build/sweeps/crossings-blocks.rst``.

One crossing misses, ss at 1.62 V and 0 C with the passives low and the excitation 5%
high, which is the project's corner ss_lowcap. There the follower current source has 0.058
V at the end of the amplify phase and the residual is 3.21 mV. These are the held common-
mode fault of C7, and the rows ``headroom_crossing_excitation`` and
``linearity_crossing_excitation`` stay pending. Every other figure holds at every
crossing. The gain runs from 1.835 to 2.125, the residual is at most 0.30 mV, the sample
error at most 0.1 uV, the gate margin at least 0.171 V and the settling at most 362 ns.
The memory is highest at ff, 1.98 V, 0 C with the passives low and the excitation 5% high,
0.140 mV against the 0.15 mV limit, and 0.104 mV with the passives high. That margin is
thin: at ss_cold the two integration methods put the memory 20% apart, so this crossing is
the one to watch when the level shift or the trim array changes. At ss, 1.62 V, 70 C,
where a partial run of an earlier revision bent the transfer by 0.9 to 1.2 mV with the
excitation 5% high, the residual is now 0.14 and 0.30 mV. That run used the trapezoid rule
at 5 ns and the old trim-array clear switches.

Every block bench works at every crossing, and no block misses a row there. The phase
generator gives no amplify edge before a complete sample phase and no short sample phase,
its phases overlap by at most 0.1 mV, p2d follows p2 by at least 22.3 ns, and the input
reset releases at most 412 ns after the clock edge, at ss, 1.62 V, 70 C, which leaves 188
ns before the excitation rises. The trim array's step is 1.504 to 1.595 mV, inside the
1.5 to 1.75 mV of the ``trim_step`` row, which holds it at 1.8 V and 27 C. Its lowest step
is at ss, 1.62 V, 70 C with the passives low, 0.3% above the floor. Its differential
nonlinearity is at most 0.144 LSB, at ss, 1.62 V, 0 C with the passives high, against
under 0.01 LSB at 1.8 V. It is largest where the supply is 1.62 V and the vref switches
are weakest. No row holds it off 1.8 V and 27 C. The followers' gain is 0.960 to 0.972 and
they settle in 228 to 256 ns. The drawn core's gain is 1.861 to 2.106 against the 1.76 to
2.24 of ``core_gain``. The stability bench's worst phase margin is 63.1 deg at ff, 1.98 V,
0 C with the passives high, and 64.0 deg at ff, 1.62 V, 0 C with the passives high, above
the 60 deg limit but under the 65 deg budget. At the other 15 crossings it is 65.6 to 74.8
deg.

The first table that the target wrote held only the stability and core columns, and the
target passed. The script that writes it read only runs with a post script, so the phase
generator, trim array and follower runs, whose decks print their own figures, were
left out. It now reads every run that signoff set up, and it fails where a bench ran and
a figure is missing. The table below was written again by the mended script from the same
run folders.

.. list-table::
   :header-rows: 1

   * - where
     - clkgen.early_amplify_edges
     - clkgen.short_sample_phases
     - clkgen.overlap_max_v
     - clkgen.p2_to_p2d_min_ns
     - clkgen.rst_release_max_ns
     - trimdac.step_mv
     - trimdac.dnl_lsb_max
     - stability.phase_margin_deg
     - follower.gain
     - follower.t_settle_ns
     - core.gain
   * - ff_1v62_0c_high
     - 0
     - 0
     - 2.024e-05
     - 31.36
     - 256.9
     - 1.529
     - 0.1198
     - 64.04
     - 0.9663
     - 230.2
     - 1.878
   * - ff_1v62_0c_low
     - 0
     - 0
     - 2.635e-05
     - 31.2
     - 256.8
     - 1.523
     - 0.09405
     - 70.17
     - 0.9663
     - 230.2
     - 2.106
   * - ff_1v62_70c_high
     - 0
     - 0
     - 5.047e-05
     - 37.67
     - 326.8
     - 1.55
     - 0.002605
     - 66.29
     - 0.9601
     - 255.1
     - 1.861
   * - ff_1v62_70c_low
     - 0
     - 0
     - 6.493e-05
     - 37.7
     - 326.8
     - 1.595
     - 0.009217
     - 71.86
     - 0.9601
     - 255.1
     - 2.085
   * - ff_1v98_0c_high
     - 0
     - 0
     - 4.917e-05
     - 22.27
     - 191.7
     - 1.587
     - 0.003372
     - 63.1
     - 0.9665
     - 228.3
     - 1.877
   * - ff_1v98_0c_low
     - 0
     - 0
     - 7.621e-05
     - 22.55
     - 191.5
     - 1.586
     - 0.006206
     - 69.18
     - 0.9665
     - 228.3
     - 2.106
   * - ff_1v98_70c_high
     - 0
     - 0
     - 9.213e-05
     - 28.33
     - 254.2
     - 1.583
     - 0.003694
     - 65.65
     - 0.9603
     - 253.3
     - 1.861
   * - ff_1v98_70c_low
     - 0
     - 0
     - 0.0001029
     - 28.58
     - 254.1
     - 1.589
     - 0.003834
     - 71.21
     - 0.9603
     - 253.3
     - 2.086
   * - ss_1v62_0c_high
     - 0
     - 0
     - 1.902e-05
     - 41.97
     - 330.8
     - 1.528
     - 0.1438
     - 66.85
     - 0.9714
     - 230.6
     - 1.879
   * - ss_1v62_0c_low
     - 0
     - 0
     - 1.959e-05
     - 41.66
     - 331
     - 1.52
     - 0.1048
     - 72.5
     - 0.9714
     - 230.6
     - 2.101
   * - ss_1v62_70c_high
     - 0
     - 0
     - 1.494e-05
     - 49.12
     - 412.4
     - 1.525
     - 0.0157
     - 69.77
     - 0.9662
     - 256.3
     - 1.863
   * - ss_1v62_70c_low
     - 0
     - 0
     - 1.598e-05
     - 48.95
     - 412
     - 1.504
     - 0.1216
     - 74.84
     - 0.9662
     - 256.3
     - 2.086
   * - ss_1v98_0c_high
     - 0
     - 0
     - 2.313e-05
     - 29.44
     - 240.7
     - 1.586
     - 0.002786
     - 65.83
     - 0.9718
     - 228.1
     - 1.879
   * - ss_1v98_0c_low
     - 0
     - 0
     - 7.792e-05
     - 29.18
     - 240.7
     - 1.583
     - 0.004875
     - 71.49
     - 0.9718
     - 228.1
     - 2.103
   * - ss_1v98_70c_high
     - 0
     - 0
     - 2.264e-05
     - 36.58
     - 316.2
     - 1.582
     - 0.004428
     - 69.1
     - 0.9665
     - 254.2
     - 1.864
   * - ss_1v98_70c_low
     - 0
     - 0
     - 2.81e-05
     - 36.75
     - 316.2
     - 1.586
     - 0.002578
     - 74.19
     - 0.9665
     - 254.2
     - 2.085
   * - tt_1v62_70c
     - 0
     - 0
     - 1.969e-05
     - 42.71
     - 365
     - 1.563
     - 0.01308
     - 70.61
     - 0.9634
     - 255.7
     - 1.969

The channel and settle benches gave the table below.

.. list-table::
   :header-rows: 1

   * - where
     - channel.gain
     - channel.residual_mv
     - channel.sample_error_uv
     - channel.input_drift_uv
     - channel.gate_margin_v
     - channel.out_cm_v
     - settle.headroom_sample_v
     - settle.headroom_v
     - settle.memory_mv
     - settle.t_settle_ns
   * - ff_1v62_0c_high_excitation_2.8975
     - 1.853
     - 0.1299
     - 0
     - 0
     - 0.1847
     - 0.8269
     - 0.5484
     - 0.6632
     - 0.005
     - 242.6
   * - ff_1v62_0c_high_excitation_3.2025
     - 1.896
     - 0.1219
     - 0
     - 0.1
     - 0.1846
     - 0.9584
     - 0.4738
     - 0.5149
     - 0.006
     - 284.4
   * - ff_1v62_0c_low_excitation_2.8975
     - 2.078
     - 0.1727
     - 0
     - 0.1
     - 0.185
     - 1.069
     - 0.484
     - 0.4006
     - 0.009
     - 259.3
   * - ff_1v62_0c_low_excitation_3.2025
     - 2.124
     - 0.1831
     - 0
     - 0.1
     - 0.1757
     - 1.226
     - 0.4051
     - 0.2246
     - 0.012
     - 304
   * - ff_1v62_70c_high_excitation_2.8975
     - 1.836
     - 0.1377
     - 0
     - 0.1
     - 0.1842
     - 0.6991
     - 0.7171
     - 0.7898
     - 0.005
     - 305.8
   * - ff_1v62_70c_high_excitation_3.2025
     - 1.88
     - 0.1402
     - 0.1
     - 0.1
     - 0.1837
     - 0.8304
     - 0.6426
     - 0.6419
     - 0.001
     - 349.2
   * - ff_1v62_70c_low_excitation_2.8975
     - 2.059
     - 0.1947
     - 0
     - 0.1
     - 0.1846
     - 0.9484
     - 0.6521
     - 0.5204
     - 0.0011
     - 314.4
   * - ff_1v62_70c_low_excitation_3.2025
     - 2.103
     - 0.2316
     - 0
     - 0.1
     - 0.1836
     - 1.104
     - 0.5731
     - 0.3455
     - 0.0031
     - 362.1
   * - ff_1v98_0c_high_excitation_2.8975
     - 1.852
     - 0.1235
     - 0
     - 0.1
     - 0.1715
     - 0.8248
     - 0.9093
     - 1.025
     - 0.0696
     - 235.7
   * - ff_1v98_0c_high_excitation_3.2025
     - 1.895
     - 0.1693
     - 0
     - 0.1
     - 0.1715
     - 0.9563
     - 0.8347
     - 0.8768
     - 0.1035
     - 277.5
   * - ff_1v98_0c_low_excitation_2.8975
     - 2.076
     - 0.2451
     - 0
     - 0.1
     - 0.1735
     - 1.067
     - 0.8449
     - 0.7624
     - 0.0278
     - 253.8
   * - ff_1v98_0c_low_excitation_3.2025
     - 2.125
     - 0.1836
     - 0
     - 0.1
     - 0.172
     - 1.224
     - 0.7659
     - 0.5862
     - 0.14
     - 298.4
   * - ff_1v98_70c_high_excitation_2.8975
     - 1.835
     - 0.126
     - 0
     - 0.1
     - 0.1708
     - 0.6971
     - 1.078
     - 1.152
     - 0.0163
     - 298.6
   * - ff_1v98_70c_high_excitation_3.2025
     - 1.879
     - 0.1189
     - 0.1
     - 0.2
     - 0.1728
     - 0.8283
     - 1.003
     - 1.004
     - 0.0272
     - 342.3
   * - ff_1v98_70c_low_excitation_2.8975
     - 2.058
     - 0.1655
     - 0
     - 0.1
     - 0.1713
     - 0.9466
     - 1.013
     - 0.8822
     - 0.0178
     - 309.6
   * - ff_1v98_70c_low_excitation_3.2025
     - 2.103
     - 0.2787
     - 0.1
     - 0.1
     - 0.1734
     - 1.102
     - 0.934
     - 0.7073
     - 0.0457
     - 358.2
   * - ss_1v62_0c_high_excitation_2.8975
     - 1.853
     - 0.1636
     - 0.1
     - 0.1
     - 0.188
     - 1.007
     - 0.3481
     - 0.4829
     - 0.104
     - 226.1
   * - ss_1v62_0c_high_excitation_3.2025
     - 1.897
     - 0.202
     - 0
     - 0.1
     - 0.1881
     - 1.139
     - 0.2731
     - 0.3343
     - 0.1157
     - 266
   * - ss_1v62_0c_low_excitation_2.8975
     - 2.074
     - 0.1769
     - 0.1
     - 0.1
     - 0.1885
     - 1.247
     - 0.2837
     - 0.2239
     - 0.035
     - 240.1
   * - ss_1v62_0c_low_excitation_3.2025
     - 2.075
     - 3.211
     - 0
     - 1
     - 0.1885
     - 1.401
     - 0.2045
     - 0.05802
     - 0.034
     - 267
   * - ss_1v62_70c_high_excitation_2.8975
     - 1.837
     - 0.1624
     - 0
     - 0.1
     - 0.1869
     - 0.8776
     - 0.5178
     - 0.6113
     - 0.0004
     - 284.7
   * - ss_1v62_70c_high_excitation_3.2025
     - 1.881
     - 0.1403
     - 0.1
     - 0.1
     - 0.1865
     - 1.009
     - 0.4427
     - 0.4629
     - 0.0008
     - 327
   * - ss_1v62_70c_low_excitation_2.8975
     - 2.056
     - 0.2833
     - 0
     - 0.1
     - 0.1872
     - 1.125
     - 0.4519
     - 0.3437
     - 0.001
     - 292
   * - ss_1v62_70c_low_excitation_3.2025
     - 2.099
     - 0.3008
     - 0
     - 0.1
     - 0.1867
     - 1.281
     - 0.3725
     - 0.1689
     - 0.003
     - 337
   * - ss_1v98_0c_high_excitation_2.8975
     - 1.853
     - 0.1868
     - 0
     - 0.1
     - 0.1761
     - 1.003
     - 0.7098
     - 0.8466
     - 0.0033
     - 219.3
   * - ss_1v98_0c_high_excitation_3.2025
     - 1.897
     - 0.1367
     - 0
     - 0.1
     - 0.1751
     - 1.135
     - 0.6347
     - 0.6978
     - 0.0006
     - 259.4
   * - ss_1v98_0c_low_excitation_2.8975
     - 2.075
     - 0.1656
     - 0
     - 0.1
     - 0.1749
     - 1.244
     - 0.6446
     - 0.5858
     - 0.021
     - 235.3
   * - ss_1v98_0c_low_excitation_3.2025
     - 2.122
     - 0.1061
     - 0
     - 0.1
     - 0.1749
     - 1.401
     - 0.5652
     - 0.4097
     - 0.027
     - 276.3
   * - ss_1v98_70c_high_excitation_2.8975
     - 1.838
     - 0.1415
     - 0
     - 0.1
     - 0.1743
     - 0.8757
     - 0.8787
     - 0.9732
     - 0.0093
     - 279.1
   * - ss_1v98_70c_high_excitation_3.2025
     - 1.882
     - 0.126
     - 0
     - 0
     - 0.1738
     - 1.007
     - 0.8035
     - 0.8246
     - 0.0092
     - 320.4
   * - ss_1v98_70c_low_excitation_2.8975
     - 2.058
     - 0.152
     - 0
     - 0.1
     - 0.1749
     - 1.123
     - 0.8125
     - 0.7049
     - 0.0115
     - 287.2
   * - ss_1v98_70c_low_excitation_3.2025
     - 2.104
     - 0.2119
     - 0
     - 0.9
     - 0.1748
     - 1.28
     - 0.7332
     - 0.5299
     - 0.005
     - 331.3
   * - tt_1v62_70c_excitation_2.8975
     - 1.942
     - 0.1521
     - 0
     - 0.1
     - 0.185
     - 0.906
     - 0.5854
     - 0.5735
     - 0.0001
     - 302.7
   * - tt_1v62_70c_excitation_3.2025
     - 1.987
     - 0.283
     - 0
     - 0.1
     - 0.1859
     - 1.049
     - 0.5084
     - 0.4124
     - 0.0009
     - 348.1

Mismatch, 100 samples
---------------------

``make mismatch`` runs the trim bench with 100 fixed-seed samples at tt, ss_cold and ff_hot,
each at 1.8 V and 27 C. On this revision the target ran tt and ss_cold in full. To use the
cores that stood idle, ff_hot ran beside it as ``signoff sim signoff/zamtic.toml trim
--corner ff_hot --samples 100``, which is the same command for one corner, and the target
was stopped once its own ff_hot runs began. The table below comes from ``python -m
zamtic.sweep spread`` over both runs. All 300 samples meet every limit. The worst trimmed
offset is 0.795 mV at tt, under the 0.9 mV budget. The untrimmed offset has a mean of 0.05
to 0.08 mV and a 3 sigma of 2.51 to 2.81 mV. The average step is 1.589 to 1.602 mV, and
the DAC spans at least 25.36 mV down and 23.83 mV up from the untrimmed offset.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - samples
     - least
     - greatest
     - mean
     - 3 sigma
   * - offset_trimmed_mv
     - ff_hot
     - 100
     - -0.7652
     - 0.7846
     - -0.01909
     - 1.426
   * - offset_trimmed_mv
     - ss_cold
     - 100
     - -0.7789
     - 0.788
     - -0.02478
     - 1.418
   * - offset_trimmed_mv
     - tt
     - 100
     - -0.7523
     - 0.7946
     - -0.01529
     - 1.429
   * - offset_untrimmed_mv
     - ff_hot
     - 100
     - -1.519
     - 2.763
     - 0.0776
     - 2.507
   * - offset_untrimmed_mv
     - ss_cold
     - 100
     - -1.783
     - 3.084
     - 0.05412
     - 2.814
   * - offset_untrimmed_mv
     - tt
     - 100
     - -1.646
     - 2.92
     - 0.06498
     - 2.66
   * - step_mv
     - ff_hot
     - 100
     - 1.589
     - 1.595
     - 1.592
     - 0.003555
   * - step_mv
     - ss_cold
     - 100
     - 1.592
     - 1.595
     - 1.593
     - 0.001637
   * - step_mv
     - tt
     - 100
     - 1.598
     - 1.602
     - 1.6
     - 0.002598
   * - step_mid_mv
     - ff_hot
     - 100
     - 1.578
     - 1.605
     - 1.593
     - 0.01106
   * - step_mid_mv
     - ss_cold
     - 100
     - 1.585
     - 1.601
     - 1.592
     - 0.008011
   * - step_mid_mv
     - tt
     - 100
     - 1.594
     - 1.609
     - 1.601
     - 0.008619
   * - span_low_mv
     - ff_hot
     - 100
     - -25.54
     - -25.36
     - -25.46
     - 0.09227
   * - span_low_mv
     - ss_cold
     - 100
     - -25.5
     - -25.45
     - -25.48
     - 0.03379
   * - span_low_mv
     - tt
     - 100
     - -25.65
     - -25.52
     - -25.6
     - 0.06294
   * - span_high_mv
     - ff_hot
     - 100
     - 23.83
     - 23.96
     - 23.89
     - 0.05676
   * - span_high_mv
     - ss_cold
     - 100
     - 23.88
     - 23.94
     - 23.9
     - 0.03463
   * - span_high_mv
     - tt
     - 100
     - 23.98
     - 24.05
     - 24.01
     - 0.03579

Skewed corners
--------------

``make skew`` ran the channel, settle and gain benches at sf and fs, at 1.62 V, 0 C and at
1.98 V, 70 C, at the nominal and the high excitation, 24 runs in 6.5 minutes on 8 cores,
with the bench windows and integration described above. Gain, residual, memory, sample
settling, settling and gate range hold. The residual is 0.144 to 0.281 mV, where the run
of an earlier revision, with the trapezoid rule at 5 ns, gave up to 0.454 mV. One figure
misses: with the excitation 5% high, the headroom at the end of the amplify phase is 0.131
V at sf, 1.62 V, 0 C, the same held common-mode fault as at the ss crossings (C7). The
target therefore ends in failure. On the revision before the final clear switches of the
trim array, the settling took 1195 ns at fs, 1.62 V, 0 C and the residual was 0.75 mV at
fs, 1.98 V, 70 C; both came from the leakage of the old clear switches. The skewed corners
are recorded and gate nothing. The table is the one that ``make skew`` writes to
``build/sweeps/skew.rst``.

.. list-table::
   :header-rows: 1

   * - where
     - channel.gain
     - channel.residual_mv
     - channel.sample_error_uv
     - channel.input_drift_uv
     - channel.gate_margin_v
     - channel.out_cm_v
     - settle.headroom_sample_v
     - settle.headroom_v
     - settle.memory_mv
     - settle.t_settle_ns
     - gain.gain
   * - fs_1v62_0c_excitation_3.05
     - 1.962
     - 0.1452
     - 0
     - 0.1
     - 0.1879
     - 0.9417
     - 0.5212
     - 0.532
     - 0.0029
     - 252.8
     - 1.965
   * - fs_1v62_0c_excitation_3.2025
     - 1.986
     - 0.1705
     - 0
     - 0.1
     - 0.1882
     - 1.013
     - 0.4828
     - 0.4514
     - 0.0015
     - 274.1
     - 1.988
   * - fs_1v98_70c_excitation_3.05
     - 1.944
     - 0.1607
     - 0
     - 0.1
     - 0.1743
     - 0.8145
     - 1.05
     - 1.018
     - 0.0142
     - 305.5
     - 1.947
   * - fs_1v98_70c_excitation_3.2025
     - 1.967
     - 0.1736
     - 0
     - 0.1
     - 0.1742
     - 0.8858
     - 1.012
     - 0.9373
     - 0.0149
     - 326.9
     - 1.97
   * - sf_1v62_0c_excitation_3.05
     - 1.998
     - 0.1441
     - 0
     - 0.1
     - 0.1859
     - 1.258
     - 0.2403
     - 0.212
     - 0.007
     - 280
     - 2
   * - sf_1v62_0c_excitation_3.2025
     - 2.015
     - 0.2812
     - 0
     - 0.1
     - 0.1849
     - 1.33
     - 0.2019
     - 0.1311
     - 0.007
     - 303
     - 2.018
   * - sf_1v98_70c_excitation_3.05
     - 1.983
     - 0.1534
     - 0
     - 0.1
     - 0.1715
     - 1.131
     - 0.7704
     - 0.6976
     - 0.0172
     - 334.3
     - 1.985
   * - sf_1v98_70c_excitation_3.2025
     - 2.002
     - 0.1559
     - 0
     - 0.1
     - 0.1715
     - 1.203
     - 0.7319
     - 0.6163
     - 0.019
     - 357.2
     - 2.003
