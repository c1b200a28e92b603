Design notes
============

Each entry is a failure met while the first cut was built, with its cause and its fix.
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

Trim step below the specification
---------------------------------

With vtrim at 2/9 of vref the input-referred step was 1.31 mV and the span -21 to
+19.6 mV (development run of the trim bench at tt, without mismatch), because the sample-phase gate capacitance grew to about
6 pF with the larger MOS capacitor. vtrim is now 3/11 of vref (0.245 V). In the
sign-off run the step of the 20 samples is 1.56 to 1.67 mV at tt, with a span of
-25.9 to +24.2 mV. The step grows to 1.84 mV at ss and the worst trimmed offset there is
-0.888 mV, so the margin to 1 mV is small; it shrinks to 1.37 mV at ff, where the span is
-22.3 to +20.9 mV against an untrimmed offset within 1.8 mV.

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

Compression at ss_cold
----------------------

At ss_cold the channel gain falls from 2.02 at half scale to 1.94 at full scale, a
4.9 mV deviation from the straight line (``channel.residual_mv``), against 0.19 mV at
tt (sign-off run). The held gain from the gain bench is 2.07 there and the followers give 0.979, so the
loss sits at full scale. It does not break a row of the first cut, but it will bear on
the THD row once the model takes its nonlinearity from block simulations. It is left
for the corner work.

Offset drift above the stretch target
-------------------------------------

After the phase order changed, the trimmed offset drift of the worst of 20 samples at tt
is 5.50 uV/C against the stretch target of 5 uV/C (two samples outside). Before the
change it was -3.83 uV/C. The row is a stretch row, printed and not gated, and is listed
in ``signoff/pending``.

CPU cost of a cycle
-------------------

The channel bench simulates 16 cycles of 4 us with every block at transistor level. On
its own it took 27 s of CPU at tt, or 1.7 s a cycle; inside the whole sign-off run on 8
cores it took 50 to 53 s, or 3.1 to 3.3 s a cycle. The trim search takes 47 to 63 s a
sample and the drift bench 37 to 47 s; the spec check took 11 min on 8 cores and 70 CPU
minutes in all (``python -m zamtic.cpu`` on the run).
