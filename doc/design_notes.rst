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
the excitation low, which differ by 0.43 V in held common mode. The fix is the common-mode
calibration of the plan: a latched comparator on the outputs and a successive approximation
in the logic over the offset code and a 3-bit common-mode code of plain shift units, with
the follower current fixed. The crossing stays in ``signoff/pending`` as the rows
``headroom_crossing`` and ``linearity_crossing`` at the project's fourth corner, ss_lowcap.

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

Chatter on the floating input island
------------------------------------

A 100-sample run of the trim bench with the seed 20261221 had two samples at tt
(612210026 and 612210064) whose sampled input at zero pressure jumped by 0.2 to 0.4 V from
cycle to cycle, and the search then read noise (a trimmed offset of 4.48 mV and a step of
2.31 mV in sample 64). The input island has no DC path while it samples or while the
channel is disabled, and the simulator's solution wandered on it. Every configuration now
sets ``rshunt=1e12`` through signoff's spice options (1 TOhm from every node, 1 pA at 1 V,
far under the junctions' leakage). Samples 26 and 64 then read a spread of 1.1 and 0.7 uV
and trim to 0.37 and 0.62 mV (``signoff sim signoff/zamtic.toml trim --corner tt --samples
100 --seed 20261221``, those samples). The trim and drift benches print the spread of
their readings of the zero input, held to 10 uV by the rows ``trim_input_spread`` and
``drift_input_spread``. Without the leak the same samples read 289,732 and 328,714 uV.

With the leak the memory at tt fell to 0.9 uV, which signoff took for a figure missing its
unit prefix. The settle bench lists ``memory_mv`` as printed.

Charge tolerance on the floating input
--------------------------------------

With the leak, the spread rows still missed in 6 of 60 trim samples (434.5 uV at ff_hot,
sample 4, at code 0) and in 2 of 20 drift samples, with Gear at 50 ns. The error sat on
one reading, moved with the time step and not with the instant of the code change, so it
was the island's charge error: at the default chgtol of 10 fC a 6 pF node may lose about
1.7 mV. The trim and drift decks now set ``chgtol=1e-17``, and the 60 trim samples read a
spread of 1.4 to 8.6 uV (``signoff sim signoff/zamtic.toml trim --corner
tt,ss_cold,ff_hot --samples 20``). A trim run takes about 19 s of analysis against 9 s.

A code change made while ``rst`` still held the inputs (a development run with the change
100 ns before the release) moved the sampled input by about 0.3 uV for each code step,
9 uV from code 0 to code 31, so part of the remaining spread is the array's own load on the
sensor and not the simulator. It is 0.02% of a trim step. In ``make mismatch`` one sample of
the 300 of the default seed reads 10.3 uV (ff_hot, sample 70), over the row's 10 uV, and
none of the 300 of the seed 20261221 does; that miss is listed in ``signoff/pending``.

The drift bench's second zero reading was first taken in the first sample after enable,
which at 70 C read 16.7 uV from the settled one in sample 6. That sample is taken before
ready rises. The second reading is now taken after the half-scale cycle, and the 20
samples read 2.7 to 4.5 uV (``signoff sim signoff/zamtic.toml drift --corner tt --samples
20``).

Trim code changed with the input reset's release
------------------------------------------------

The trim and drift benches drive the array's code inputs as the trim register would, just
after ``rst`` releases. A change at the release itself left 0.1 to 1.2 mV on the floating
inputs at 50 ns steps (``signoff sim signoff/zamtic.toml trim --corner ss_cold,ff_hot
--samples 2``, spread up to 1,207 uV); at 2 ns steps the same change left no systematic
error. The benches change the code 50 ns after the release, which is still well before
any amplify edge.

Model held at one common mode
-----------------------------

The model first fitted the core's held transfer at one gate common mode and gave -74.2 dBc
at tt, where a coherent sine through the whole channel gave -68.6 dBc. The sensor moves
the input common mode with the square of the difference (about 4 mV over full scale), and
the held gain moves with the common mode (about 0.6 per volt), which together add a third
order that the fixed common mode missed. Each level of the held-transfer run is now driven
at the common mode that the sampling run gives for that difference, and the model gives
-67.4 dBc against -68.6 dBc (``make model-sine``).

Standard cells stepped over at transistor level
-----------------------------------------------

With the synthesised logic inside the channel bench, the ready counter missed or doubled
counts and trim register bits flipped, which moved the output by up to 50 mV. The kit's
cells carry no junction areas, so their inner nodes hold under 1 fC. At the default
charge tolerance of 10 fC ngspice stepped over their switching with Gear, and the
trapezoid rule rang on those nodes until the latches flipped. The 5 ns clk edge is also
slower than the 1.5 ns that the kit's Liberty allows its flip-flops. The netlist now has
clock buffers from the generator, and ``benches/channel_top.sp`` runs Gear with
``chgtol=1e-16`` and time points every 0.25 ns through each clk edge. Without the charge
tolerance one trim bit still flipped at ss_lowcap (3.3 mV). The runs were development runs
of ``signoff sim signoff/zamtic.toml channel`` at tt and ss_cold. The model bench's
whole-channel run takes the same settings.

A set flip-flop for trim bit 4, behind an inverter on its clock, glitched at each load
edge (a debug copy of the channel deck at tt). The generator now leaves set flip-flops out
and stores bit 4 inverted, so every bit loads from one edge.

Ready sized from the bias start-up
----------------------------------

The enable bench (``signoff sim sweeps/corners.toml enable --corner
tt,ss_cold,ff_hot,ss_lowcap,ss_1v62_70c_high,ss_1v62_70c_low``) raises en with the supply
already up and judges vbp and vpump 10 ns before each pump lift. Both are within 0.1% of
their settled levels 9 us after en at every corner run, while at 5 us vbp is still 7.3%
off at ss_cold. The channel's readings are within 0.6 mV of the settled reading from the
first sample (0.18 mV at worst). The logic counts four falls of clk after its two-stage
synchroniser, so ready rises 20 to 24 us after en, over twice the bias start-up.

At ss_cold the first reading after each step of the input differs by about 50 uV of
sampled input from the next. That is the one-sample memory that the ``memory`` row holds,
so the channel bench's spread counts only readings that follow a cycle at the same input.

Start-up judged at the pump lift
--------------------------------

The startup bench gave 64.9 us at tt and 65.0 us at ss_cold, but vbp and vpump were within
0.1% of their final values at the end of every sample phase from about 12 us (tt) and 16
us (ss_cold). The figure was the last cycle before the clock stops: 0.8 us into each
sample phase, as the excitation rises, the sampling capacitors kick vref through its 1
kOhm source, and vpump, regulated from vref, follows it by about 1%. An earlier note put
this on the regulator's recovery after each lift, but 1 us after the lift vpump is 0.05%
off. The bench now judges vbp and vpump once a cycle, 10 ns before the lift, against the
last whole cycle before the clock stops, and prints the vref kick and the vpump dip after
the lift as figures of their own. It also holds en low for 11 us after the supply reaches
1.62 V, as the operating conditions ask, and prints when ready rises.

Check time with the logic
-------------------------

With the logic at transistor level a channel run takes about 89 s of analysis at tt
against 17 s before, because of the finer steps through each clk edge, and 12 channel runs
would have taken the check near 47 minutes. The channel bench with the logic now runs at
the nominal excitation only, and a transfer bench on the analog top, with the trim code on
its pins, holds the rows at both ends of the excitation tolerance (``function_excitation``,
``linearity_excitation``, ``sample_settling_excitation`` and
``linearity_crossing_excitation``).

Sweep tables without their figures
----------------------------------

The first table that the target wrote held only the stability and core columns, and the
target passed. The script that writes it read only runs with a post script, so the phase
generator, trim array and follower runs, whose decks print their own figures, were left out.
It now reads every run that signoff set up, and it fails where a bench ran and a figure is
missing. The crossings tables were written again by the mended script from the same run
folders (``make crossings-blocks``).

Memory read from the solver's error
-----------------------------------

After the 1 TOhm leak was added, the whole check read a memory of 0.168 mV at ss_lowcap
against the 0.15 mV limit, where the revision before had read 0.014 mV. The figure is a
difference of about 1e-4 of the output, read from gates that float through the amplify
phase, and it followed the solver rather than the circuit: 0.095 mV with Gear at 1 ns, and
0.031 mV at ss_lowcap but 0.180 mV at ss_cold with the trapezoid rule and a charge
tolerance of 1e-17. Gear at 0.5 ns with ``reltol=1e-5`` and ``chgtol=1e-18`` reads 0.036,
0.109 and 0.002 mV at ss_lowcap, ss_cold and tt; at 0.25 ns it reads 0.036 and 0.111 mV,
and with ``reltol=1e-4`` 0.035, 0.116 and 0.002 mV (development runs of ``signoff sim
signoff/zamtic.toml settle`` with the options changed). The settle bench now uses those
settings, at about 60 s a run against 14 s.

Trim search stop missed
-----------------------

In ``make mismatch SEED=20261221`` one sample of 300 (ff_hot, 612210022) failed its post:
the search's stop at 24.34 us, ``stop when time`` equal to the pause, was never met, the
transient ran to its end, and every later reading carried code 20 under another label. The
post refused the run because each reading's label is checked against the code read back
from the pins. The trim and drift searches now stop when the time is past the pause, which
is met at the first time point after it, 1.2 to 1.7 ns late, and that sample reads all its
codes (``signoff sim signoff/zamtic.toml trim --corner ff_hot --samples 22 --seed
20261221``).

Channel reading off after a step
--------------------------------

``make schematic`` read a distance of 0.786 mV between a reading taken while ready was high
and the settled one at ss_cold, against the 0.6 mV of ``ready_error``: the first sample
after the step from -100 mV back to zero took -0.41 mV of sampled input, where the extracted
run read 0.18 mV. The channel benches ran with ``chgtol=1e-16``. At ``1e-17`` the same
reading is -0.018 mV and the row reads 0.113 mV (``signoff sim signoff/zamtic.toml channel
--corner ss_cold,tt --schematic``), and the residual at tt falls from 0.106 to 0.020 mV on
the schematic core. A channel run takes about 35% longer. The transfer bench, which holds the rows at the ends
of the excitation on the analog top, takes the same tolerance. Its residuals then moved by
up to 0.05 mV (0.259 to 0.209 mV at ff_hot with the excitation 5% high) and its gains by
under 0.002 (``signoff sim signoff/zamtic.toml transfer`` at the four corners).

Routed logic unlike the simulated netlist
-----------------------------------------

The flow first synthesised the logic with a set flip-flop for trim bit 4, the cell that
glitched at transistor level, so the routed view differed from the simulated netlist. The
flow now leaves set flip-flops out as ``make ctrl`` does, and both have eleven reset
flip-flops (``make flow``: setup slack 249.7 ns, hold slack 0.162 ns, no violations).

Trim readings that move with the code
-------------------------------------

The trim bench's zero-pressure readings of ff_hot sample 1 (default seed) spread by 7.5 uV,
most of it between code 20 (-27.3 uV) and code 31 (-34.8 uV), and not monotonic in the code.
The same deck was run again at ``reltol=1e-5``, ``chgtol=1e-18`` and ``vntol=1e-7``, which
took five times the CPU. Every reading moved by 0.4 uV or less (-27.5 and -34.4 uV), and the
two readings at code 17 still agreed within 0.6 uV. The spread is therefore the array's own
load on the sensor, not the solver's. The trim bench now prints it apart as
``input_code_shift_uv``, the sampled zero-pressure input at the chosen code against the
first reading at code 16, which the offset figures leave out and a user's zero carries, and
the row ``trim_code_shift`` holds it at 20 uV. The repeat spread at one code is the channel
bench's ``input_spread_uv``. The reruns were made by hand from the run folder of
``signoff sim signoff/zamtic.toml trim --corner ff_hot --samples 2`` and are not kept.

Common-mode threshold too low for the code's reach
--------------------------------------------------

The comparator's threshold first took the bias string's tap at 7/9 of vref, which asks for a
held gate of 0.70 V, an output common mode of 1.095 V at ss_lowcap and 0.937 V at tt. The
level shift can move the gate down by at most 0.3 V times its capacitance over the gate's
amplify-phase capacitance, about 0.16 V at ss_lowcap, because every unit already falls from
vpump at code 15. At ss_lowcap with the excitation 5% high the common mode at code 15 is
still 1.24 V, so that threshold left the search at the end of its range wherever the common
mode is high. The threshold now takes the string's node at 8/9 of vref (0.8 V at the gate),
which still leaves the current source 0.2 V at full scale at 1.62 V and 0 C and put the code
at tt near 10. At ss_lowcap with the excitation 5% high the search still ended at code 15,
the only code that meets the 0.2 V target there (0.211 V, the transfer bench in the
clean-clone check of commit 9b67670).

Common-mode code loaded as rst releases
---------------------------------------

The plan loaded each trial code at the fall of ``rst``, as the trim register. A unit whose
code changes then moves its plate between vref and vpump after the inputs float, and the
first amplify phase at the new code carried only about 82% of its step, 5.2 to 5.9 mV short
for each unit of change (block bench of the level shift with the code changed 450 ns into
the sample phase, a development run). Every decision of the search would read the trial
short. The logic of commit 9b67670 loaded each trial at the comparator's ``take``, a few ns
after the clk rise, while ``rst`` still cleared the inputs, and started at code 8, which it held
while en was low, so no plate moved after the release. The first cycle at a new code then
differed from the second by at most 0.17 mV (the channel over the codes at tt, a development
run of that commit), but the load came before the pump's fall and moved the floating gates
(see "Calibration taken out of the channel").

Comparator faults met on its block bench
----------------------------------------

Five faults were found and mended on ``benches/blocks/cmp.sp`` (development runs at tt, ss_cold
and ss_lowcap):

- The strobe reached 1.33 V as clk fell, because arm rose while clk was still above the
  strobe gate's threshold. The strobe gate is now a NAND3 with the inverted set, so the strobe
  is blocked a gate before arm rises.
- An operating point read 147 nA idle at ff_hot, from 0.15 um pfets leaking 2 nA per 0.42 um.
  The static gates and the replica's switch now use 0.5 um pfets, and the transient reads
  0.5 to 0.66 nA.
- Without input capacitors the latch kicked both inputs by about 0.2 V, and decisions were
  wrong up to 38 mV from the threshold. 0.4 pF of MIM on each latch input brought the error
  to 1 to 3 mV.
- With 20 ns time steps the solver held the latch at its balance point through a whole
  strobe: go never rose and the block drew 7 uA. The block bench forces 0.1 ns steps after
  each clk rise, and the channel bench steps every clk edge at 0.25 ns (``benches/channel_top.sp``).
- Standard-device input switches hardly conduct near 0.9 V at 1.62 V and 0 C, which moved the
  average by 19 mV at 0.3 V differential. They are lvt now, under 20 kOhm from 0.6 to 1.5 V.

Decision clock too close to its data
------------------------------------

At commit 9b67670, with ``take`` four inverters after ``go``, the routed logic read a setup
slack of -0.05 ns at its slow corner on the path from ``high`` through the search's next-code logic (``make
flow``). ``high`` settles at most a gate after ``go``. ``take`` now rises eight inverters
after ``go``, and the flow's constraints placed ``high`` at least 3 ns ahead of it; setup slack
was 1.46 ns. The comparator keeps the eight inverters. The timer also first paired ``high`` with the previous edge of its capturing
clock and read a hold fault of 420 ns, which a zero-cycle setup multicycle removes.

Level-shift bench too slow for the check
----------------------------------------

The first common-mode block bench simulated the new channel, the former channel and the level
shift alone in one transient, 10 to 13 CPU-minutes a corner. At commit 9b67670 it became the
level shift alone with the phase generator, one cycle a code (24 to 27 CPU-seconds a corner),
and a recorded run of the channel over the codes. On the way, a probe of the whole channel in the sample phase read a capacitance
that changed with the code, because vpump, which only sources current, decays through the
sample phase after the excitation pushes it up, and the floating inputs follow it through the
down units. The capacitance is judged on the block alone with a stiff vpump.

Figures lost in the cheaper benches
-----------------------------------

Changing ``reltol`` or ``chgtol`` between a ``stop`` and a ``resume`` of the settle bench did
not change the steps, since ngspice keeps a transient's tolerances, and the memory read
0.028 mV at ss_lowcap. The settle bench now runs Gear at ``reltol=1e-4`` and
``chgtol=1e-18`` with a 0.5 ns first step and a 5 ns ceiling over the whole run, a third of
its former time, and the memory reads 0.036 mV there as before. The drift bench read code 0
after the trim search's codes 15, 17, 0 and 31 in another order, which moved the trim
bench's input spread at tt from 4.0 to 2.2 uV, because the sampled input depends on the code
read the cycle before; the trim bench keeps its order. ngspice restarts its analysis time at
each ``reset``, so the drift bench's time counted only its search; it now prints its time
after each temperature.

Waveforms at ss_lowcap
----------------------

The first 30 us of the channel bench at ss_lowcap were written out and plotted once, with
the logic at transistor level, on commit 9b67670, which had the common-mode calibration in
the channel (a development run from the bench's own run folder). The
search takes codes 8, 12, 14 and 15, and ready rises at 24 us with code 15. At each strobe
go rises 6.4 ns after the clk rise and take 1.8 ns later, and the outputs start to fall only
after go, so no decision is overtaken by the pump. The level for the threshold settles from
1.27 V to 0.80 V within 6 us of en, before the first decision at 8 us.

``rst`` rises 0.15 V above vdd for a few ns just after each clk rise. The node drives gates
only, the input resets' and the logic's clock buffer's, and the 0.15 V across the driving
pfet's drain junction is far below its turn-on, so it draws no current and changes no state.
vref, behind the bench's 1 kOhm, dips by up to 0.2 V as the level-shift and trim plates
return to it at the start of each sample phase, and by 60 mV at the clk rise. It is back
within 1 mV of 0.9 V 140 to 146 ns into the sample phase, before ``rst`` releases and long
before ``p1`` falls, so no sample sees it. The bias loops, whose dominant poles are 14 pF and
100 pF, do not follow it. The level for the threshold moves between 0.780 and 0.839 V around
its 0.800 V through each cycle, by the kicks of vref and of the comparator's replica, and is
back at 0.800 V at each strobe. vpump, which the down units load at each sample-phase start,
dips to 1.154 V about 155 ns in and is back at 1.2025 V at each sampling edge.

Calibration taken out of the channel
------------------------------------

Commit 9b67670 had the common-mode code in the level shift, the comparator and the logic's
search in the channel, and its clean-clone ``.ci/run`` failed on three rows that were met
before and on one fault:

- ``gate_range`` read -0.051 V at ff_hot in the channel bench (the floating gates to -0.25
  V) and only 0.010 V of margin at tt, where the transfer bench, whose bench search loads each
  code 100 ns after the clk rise, read 0.17 V and more. The logic loaded each trial code at
  the comparator's take, a few ns after the clk rise, while the pump was still up and the
  gates floated, so the units that a trial switched on moved their plates from vref to vss
  and pushed the gates down just before the pump's fall pushed them down again. The trial
  must load after the plates have returned, for example at the rise of ``p1``.
- ``trim_input_spread`` and ``drift_input_spread`` read up to 41 and 42 uV in 15 of 80
  samples, where every sample had read 8.3 uV or less: single readings of the zero-pressure
  input about 40 uV off the others, at a fixed common-mode code. The down units' plates sit
  on vpump while the inputs float in the sample phase, and vpump, which only sources current,
  decays there after the excitation pushes it up, so the inputs see vpump's history. Reruns of
  one such sample (ff_hot sample 3, development runs from its run folder) point elsewhere:
  with the comparator removed the one-off reading moved from code 14 to code 16 (92.0 against
  about 137 uV), and with the down rail on vref in the sample phase the readings still spread
  over 31 uV. The outliers come with the new level shift's structure, not with the comparator
  or with vpump alone.
- The replica current source fault no longer moved the THD at any corner, since the search
  takes back part of the common mode that the fault adds.

The code, the search and their benches were taken out of the channel again, and the channel
of this revision has the former level shift and logic. The comparator block and its bench
stay. The work is in the history at commits b55eec5 and 9b67670, and the pending list holds
it as ``cm-calibration``.


Trim code unknown with en low from time zero
--------------------------------------------

The reset test's only power-up drove en from x to 0 at 5 ns, a negedge that cleared every
register. With en held low from time zero, which makes no edge, the RTL kept the trim code
unknown until the first release of the input reset after enable, and ready unknown until
the first clk fall, where the cells, which reset on the level, give code 16 and ready low.
A second control block in the reset test, with en low from time zero, read 8 unknown
outputs on the former RTL (``signoff sim signoff/zamtic.toml logic --corner tt`` at commit
1927be2). Each register now clears on ``en_level``, which ``always_comb`` writes from en and
which falls from x at time zero once every ``always_ff`` has started. The same run reads no
unknown output, and ``make ctrl`` gives the same circuit with its nets renumbered.
