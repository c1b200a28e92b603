Design review
=============

The plan was reviewed before design work, again after the first cut had been run at cases
that its own benches did not cover, again, by reading, after the drawn core had been run
at such cases (D1 to D5) and the model, logic and datasheet work was planned (E1 to E5),
and once more when the calibration was planned (F1 to F5), with repairs of the landed work
(G1 to G7).
Each finding is kept here with its failing case, its severity, the fix and the row or run
that covers it. Figures in the state column come from ``signoff run signoff/zamtic.toml``
with the drawn core extracted and every other block from its schematic, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Gain below the window at ss_cold (1.59 to 1.73) when Cox is taken for the
       inversion capacitance and the doping body factor for the depleted one.
     - high
     - MOS capacitor sized from a Cgg(Vg) bench with the combined models, then grown to
       28 fingers of 5 by 4 um a side for the gain lost in extraction.
     - ``gain`` and ``function`` rows at tt, ss_cold and ff_hot.
     - met: 1.88 at ss_cold to 2.10 at ss_lowcap.
   * - R2
     - Output clips near vdd at 1.62 V, and a common-mode servo through the follower
       current collapses the current.
     - high
     - ``pfet_01v8_lvt`` follower with body tied to source, current fixed from the
       reference, no common-mode servo.
     - ``settling`` and ``headroom`` rows at every corner (``settle.headroom_v`` at
       full-scale output).
     - met (see C4); settling 248 to 337 ns.
   * - R3
     - Trim step grows with the MIM corner and the half step passes 1 mV.
     - high
     - 3 by 3 um units built one by one, vtrim of 0.245 V tapped from vref, equal
       switch resistance per unit.
     - ``offset_trimmed`` and ``offset_untrimmed`` rows at every corner; ``trim.step_mv``
       and the span of every sample.
     - replaced by C5; the first cut's worst trimmed offset was -0.888 mV at ss.
   * - R4
     - A continuous loop around a clocked replica settles on the mean and starves the
       followers when the clock stops.
     - high
     - No loop servoes the common mode; the current reference and vpump loops see no
       clocked node.
     - ``stability`` row (loop probe and step) at every corner; clock stopped in the
       sample phase in the ``startup`` bench.
     - met: 66.8 to 72.5 deg at the four corners.
   * - R5
     - sf and fs move the capacitor and the follower in opposite senses.
     - medium
     - Follower current fixed from the reference.
     - Recorded skew run at sf and fs.
     - recorded by ``make skew``: gain and linearity hold at sf and fs; with the excitation
       5% high the headroom misses at sf, 1.62 V, 0 C, 0.131 V (``doc/design_notes.rst``).
   * - R6
     - Code 16 leaves one unit of imbalance.
     - medium
     - One fixed unit on each side, to vss on the p side and to vtrim on the n side.
     - ``trim.offset_15_mv`` and ``trim.offset_17_mv`` with the mid-scale offset.
     - met without mismatch: offsets of -1.59 to -1.61 and +1.59 to +1.64 mV at codes 15
       and 17 at the three corners (``signoff sim`` of the trim bench).
   * - R7
     - A 32-code sweep with the logic at transistor level takes hours on 2 cores.
     - medium
     - The search runs inside one transient with stops; drift trims once and restarts
       at 0 and 70 C in the same run; the code pins are driven directly.
     - CPU time of each bench printed by CI.
     - met: a clean-clone ``.ci/run`` with the logic at transistor level in the channel, idd,
       startup and model benches took 9.9 minutes on 8 cores, 58 CPU-minutes.
   * - R8
     - Gain 2.5% from the upper limit at ff_hot.
     - medium
     - Gain centred near 2.0 at tt.
     - ``gain`` row at ff_hot.
     - met: 2.08 at ff_hot, 7% from the limit.
   * - S1
     - The sampled voltage does not depend on the sensor capacitance, so the output
       carries no pressure.
     - high
     - Sensor capacitors in series with the inputs; ``rst`` clears inputs and gates to
       vss early in the sample phase, then the excitation steps by 3.05 V.
     - ``sensor_response`` row at every corner (``channel.sensor_mv_per_pct``), pressure
       swept from -15% to +15%.
     - fixed: about 10 to 10.5 mV of input for each percent of pressure.
   * - S2
     - The trim array's 0.63 pF a side is missing from the gain budget.
     - high
     - The array's bottom plates sit at vref while sampling and move to vss or vtrim with
       the shift, so it does part of the shift; the capacitor was sized with the array.
     - ``gain``, ``function`` and ``headroom`` rows at every corner.
     - fixed: gain and headroom as in R1 and R2.
   * - S3
     - With the pump lifted before the shift, the floating gate reaches 1.88 V at
       ss_cold, above vdd plus 0.2 V.
     - medium
     - The bottom plates move before the pump rises and return after it falls.
     - ``gate_range`` row at every corner (``channel.gate_margin_v``).
     - fixed: margin 0.17 V or more at every corner, now from time zero (C3).
   * - C1
     - Input sampling at ss_cold: the input transmission gates are 100 to 140 kOhm near
       0.8 to 0.9 V, the lower input still falls at the sampling edge, and the transfer
       bends by 4.9 mV.
     - high
     - Standard nfet of 4 um and pfet_01v8_lvt of 8 by 0.35 um, at most 3.9 kOhm at any
       corner, with half-size dummies.
     - ``linearity`` row (``channel.residual_mv``, at most 0.6 mV over seven levels) and
       ``sample_settling`` row (``channel.sample_error_uv``, at most 30 uV) at the nominal
       excitation, and their ``_excitation`` rows at both ends; ``make crossings``.
     - met at the locked corners: residual 0.14 to 0.28 mV, sample error 0.1 uV or
       less. Missed only at ss, 1.62 V, 0 C with the passives low and the excitation 5%
       high (C7).
   * - C2
     - One-sample memory at ss_cold: the level-shift bottom plates are still settling to
       vref when rst releases; 0.30% after a full-scale step.
     - high
     - lvt transmission gates on the level-shift plates; in the new trim array, an lvt
       nfet from each middle node to vref, on only while rst and p1 both hold.
     - ``memory`` row (``settle.memory_mv``, at most 0.15 mV) at every corner.
     - met: 0.108 mV at ss_cold and 0.036 mV at ss_lowcap with the settle bench's Gear at
       a 5 ns ceiling; at most 0.140 mV at the crossings in an earlier revision's ``make
       crossings``, at ff, 1.98 V, 0 C with the passives low and the excitation 5% high.
   * - C3
     - Floating gates at -0.5 V in the first amplify phase after every enable, because the
       first sample phase starts mid-phase and samples nothing.
     - high
     - A master-slave flip-flop in the phase generator takes en at the next rise of clk,
       so the first phase is a whole sample phase; rst holds the inputs until then. Its
       keepers are weak and always on, since a clocked keeper lost en in a mismatch run.
     - ``gate_range`` row measured from time zero through an en toggle; the block bench
       ``benches/blocks/clkgen.sp`` counts early amplify edges and short sample phases.
     - fixed: gate margin 0.17 V or more at all four corners and the 17 crossings; no
       early edge or short phase in the block bench at the four corners and at the 17
       crossings (``make crossings-blocks``).
   * - C4
     - Excitation tolerance and headroom in both phases: with the step 5% high the
       current source has 0.058 V at the sampling instant and 0.121 V at the end of the
       amplify phase at ss_cold.
     - high
     - Excitation defined as an interface requirement in the README (3.05 V plus or minus
       5%, timing against clk); follower 168 by 0.5 um at 2 uA, 0.19 V less Vsg.
     - ``headroom`` and ``headroom_sample`` rows (at least 0.15 V) at the nominal
       excitation and their ``_excitation`` rows with it 5% high; ``function_excitation``,
       ``linearity_excitation`` and ``sample_settling_excitation`` rows at both ends.
     - met at the locked corners: 0.27 V at the sampling instant and 0.33 V at the end
       of the amplify phase at ss_cold with the step 5% high.
   * - C5
     - Trim step over corners: 1.37 mV at ff to 1.84 mV at ss with plain MIM units.
     - high
     - Units of a MIM capacitor in series with a pfet accumulation capacitor, which move
       with the corner as the sample-phase capacitance does.
     - ``trim_step`` row (average step 1.5 to 1.75 mV, every sample, three corners);
       ``make mismatch``.
     - met: 1.589 to 1.602 mV over 100 samples at each of three corners in ``make
       mismatch``; worst trimmed offset 0.795 mV.
   * - C6
     - The ddt() sensor model drifts with the tolerance: 114.55 mV and 130.0 mV against
       114.45 mV from charge sharing.
     - medium
     - Charge-form sensor capacitors.
     - ``tests/test_sensor.py`` on ``tests/cases/sensor_alone.sp``: 114.447 mV at the
       default reltol and at 1e-5.
     - fixed.
   * - C7
     - Off-corner headroom: ff, 1.62 V, 70 C with the passives low is worse than any locked
       corner.
     - medium
     - The crossings run the channel and settle benches at both ends of the excitation
       tolerance. The worst is ss, 1.62 V, 0 C with the passives low, which is the
       project's fourth corner, ss_lowcap.
     - ``headroom_crossing`` and ``linearity_crossing`` rows and their ``_excitation``
       rows at ss_lowcap; ``make crossings``.
     - open: 0.058 V of headroom and a 3.21 mV residual with the step 5% high, after
       three recorded attempts; pending. In ``make crossings`` of this revision the
       channel and settle benches miss at no other crossing, and every block bench holds
       at all 17. The fix is the output common-mode loop kept in the plan.
   * - C8
     - The CPU figure that CI printed was ngspice's analysis time, which is elapsed time.
     - low
     - The column is called wall time.
     - ``python -m zamtic.runtime`` in ``.ci/run``.
     - fixed.
   * - D1
     - The start-up figure was the last lift before the clock stopped, not a start-up: 64.9
       us at tt, where vbp and vpump were within 0.1% at the end of every sample phase from
       about 12 us. vref is kicked through its 1 kOhm source as the excitation rises, and
       vpump follows it by about 1%.
     - medium
     - vbp and vpump judged once a cycle, just before the lift, against the last whole
       cycle before the clock stops; the vref kick and the vpump dip after the lift printed
       as figures of their own.
     - ``startup`` row at every corner; ``startup.vref_kick_mv`` and
       ``startup.vpump_dip_mv``.
     - fixed: 26.0 to 30.0 us from the start of the supply ramp at the four corners, with
       en raised at 21 us; vref kick 18 to 23 mV and vpump dip 20 to 31 mV (``signoff sim
       signoff/zamtic.toml startup``, the four corners).
   * - D2
     - Distortion at the worst crossing: a 300 mVppd sine at ss_lowcap with the excitation
       5% high gives about -42 dBc at transistor level against -50 dBc.
     - high
     - The model is fitted at the corner and excitation, with the held transfer at the
       common mode that the sensor sets (E3), so it shows the miss. The fix is the
       common-mode calibration of the plan, after this revision.
     - ``thd`` row and ``thd_excitation`` row at both ends of the excitation at every
       corner; ``make model-sine``.
     - open: -43.3 dBc from the model at ss_lowcap with the excitation 5% high, where a
       64-sample sine through the transistors gives -43.5 dBc (``make model-sine``); -60.8
       dBc or better everywhere else; pending.
   * - D3
     - Numerical chatter on the floating input island: two trim samples of the seed
       20261221 read inputs jumping by 0.2 to 0.4 V, and the search read noise.
     - high
     - ``rshunt=1e12`` on every node through signoff's spice options; the trim and drift
       decks hold the island's charge to ``chgtol=1e-17``; the spread of the readings of
       one input printed by every bench that reads it more than once.
     - ``trim_input_spread``, ``drift_input_spread`` and ``channel_input_spread`` rows (10
       uV); ``make mismatch`` with the default seed and ``SEED=20261221``.
     - fixed in the check: the spreads are 1.4 to 8.3 uV in the 60 trim samples, 2.6 to
       4.5 uV in the 20 drift samples and 0.2 uV or less in the channel bench. ``make
       mismatch`` is recorded in the datasheet for both seeds.
   * - D4
     - The README's block diagram named cells that no longer exist.
     - low
     - Drawn again from the cells as they are, with the control logic.
     - README and datasheet.
     - fixed.
   * - D5
     - ``make channel`` failed on a fresh clone because only the sign-off target drew the
       core.
     - medium
     - Every target that simulates the channel depends on the drawn core's GDS, which is
       drawn when it is missing or older than its script.
     - ``make channel`` and ``make test`` on a fresh clone.
     - fixed: both commands ran on a fresh clone with an empty HOME.
   * - E1
     - A second enable synchroniser on the rise of clk, feeding the phase generator, would
       move en inside the phase generator's own latch window and delay the first sample
       after a re-enable past the end of the channel run.
     - high
     - The phase generator and the bias keep the raw en. The logic synchronises en for its
       own state only, and every flip-flop on clk takes its fall; the trim register loads
       when ``rst`` releases. The channel run goes on past the re-enable until ready has
       risen.
     - ``gate_range`` through the en toggle; the phase generator's block bench with en
       edges 0.5 and 3 ns from a clk rise; the logic bench's check that no logic output
       moves within 100 ns of a clk rise.
     - met: gate margin 0.169 V or more through the en toggle and the re-enable at the
       four corners; no early amplify edge or short sample phase at the four corners
       (``signoff sim sweeps/corners.toml clkgen``); the logic bench passes.
   * - E2
     - Ready checked only against the model would pass a ready that rises before the bias
       has settled at ss.
     - high
     - Ready after a counted number of cycles, sized from the bias start-up at the slowest
       corner with margin; the channel bench checks at transistor level that every reading
       taken while ready is high lies within 0.6 mV of the settled reading, after the first
       enable and after the re-enable.
     - ``ready_settled`` row at every corner; the logic bench with a fixed sequencing-only
       parameter set.
     - met: every reading taken while ready is high lies within 0.065 to 0.115 mV of the
       settled one (``ready_error``), after the first enable and after the re-enable; ready
       rises 21.0 and 22.9 us after the two enables and falls with en.
   * - E3
     - A held-transfer fit at a fixed gate common mode is the same at every excitation and
       would hide the distortion at the worst crossing.
     - high
     - The held-transfer run takes its gate common mode from the sampling run through the
       sensor at the same corner and excitation.
     - ``thd_excitation`` row; ``make model-sine`` beside the model at tt and at ss_lowcap
       with the excitation 5% high.
     - met: ``make model-sine`` gives -68.4 dBc from the transistors and -67.4 dBc from
       the model at tt, and -43.5 and -43.3 dBc at ss_lowcap with the excitation 5% high.
   * - E4
     - CI over 30 minutes with the model bench at three excitations, its fault at every
       corner and the logic in every whole-channel bench.
     - medium
     - The model's transistor run only at the nominal excitation; an analog top without the
       logic for the benches that do not need it.
     - The whole check timed on a clean clone.
     - met: a clean-clone ``.ci/run`` took 9.9 minutes on 8 cores, 58 CPU-minutes.
   * - E5
     - The logic has no reset when en rises with the supply, so its state and ready start
       arbitrary.
     - medium
     - An operating condition: en held low for at least two clk cycles after vdd reaches
       1.62 V; every register clears while en is low.
     - The startup bench follows the condition and prints when ready rises; the logic
       bench's reset test powers up with en low.
     - met: ready rises 12 to 16 us after the bias has settled in the startup bench, and the
       reset test finds no unknown output after power-up with en low.
   * - G1
     - A clean-clone ``.ci/run`` took 46 minutes and 261 CPU-minutes on 8 cores, which a
       2-core machine cannot finish within CI's 120 minutes.
     - high
     - The model's transistor gain run on the analog top at a fixed code, where the logic
       does nothing (this reverses E4's top with the logic: that run took about five times
       as long for the same gain, 1.9756 against 1.9754 at tt); the settle bench at Gear
       with a 5 ns ceiling, a third of its time; the drift bench reads code 0 alone after
       its search; the common-mode comparator's block bench at 4 mV steps; the level
       shift's block bench on the block alone. signoff orders its runs by row and has no
       option to start the longest first.
     - The time of the whole check, measured on a clean clone (README).
     - open (``ci-time`` in the pending list): a clean-clone ``.ci/run`` of 29d748c took 35
       min 2 s and 249 CPU-minutes, from 46 min and 261 CPU-minutes; the channel bench
       alone takes 46 minutes of analysis over its four runs and the trim bench 70. The
       revision with the calibration in the channel (9b67670) took 65 min 55 s and 438
       CPU-minutes, with other runs on the machine at its start.
   * - G2
     - No bench, row or datasheet line gives the current with en low.
     - medium
     - ``benches/powerdown.sp`` holds en low with the clock and excitation running, then with
       the clock stopped, whole channel with the logic at transistor level.
     - ``powerdown`` and ``powerdown_stopped`` rows at every corner, 1 uA or less.
     - met: 25.5 to 415 nA with the clock running and 3.0 to 349 nA with it stopped, the
       most at ff_hot (clean-clone check of c93c108).
   * - G3
     - One trim sample read a zero-pressure input spread of 19.1 uV against the 10 uV row;
       solver or array?
     - low
     - A trim sample rerun at ``reltol=1e-5``, ``chgtol=1e-18`` and ``vntol=1e-7`` moved every
       reading by 0.4 uV or less, so the code-dependent part is the array's own load on the
       sensor (design notes, "Trim readings that move with the code"). The trim bench prints
       it apart as ``input_code_shift_uv``.
     - ``trim_code_shift`` row at 20 uV over the 20 samples at each locked corner;
       ``trim_input_spread`` stays at 10 uV.
     - met: the code shift reads at most 0.7 uV and the spread at most 8.3 uV over the 60
       samples (clean-clone check of c93c108). With the calibration in the channel
       (9b67670) one-off readings up to 42 uV off pushed both past their rows (design notes).
   * - G4
     - The README named signoff in the workplace's words.
     - low
     - It says what the tool does for the project.
     - README, Tools.
     - fixed.
   * - G5
     - Unread waveforms: rst overshooting vdd by 0.15 V at each clk rise and vref dipping to
       0.21 V for 50 ns at each sample-phase start.
     - low
     - Looked at in a channel run at ss_lowcap (design notes, "Waveforms at ss_lowcap").
     - The channel bench's rows; the look is recorded, not gated.
     - looked at, on the revision with the calibration in the channel: neither matters.
       rst's overshoot drives gates only and leaves 0.15 V on a junction; vref is back within
       1 mV 146 ns into the sample phase.
   * - G6
     - With en low from time zero, the RTL left the trim code and ready unknown.
     - low
     - Registers clear on a level that ``always_comb`` sets at time zero.
     - ``logic_reset``, en low from time zero.
     - met: no unknown output.
   * - G7
     - The datasheet timed rst's release from p1 and settling from an unnamed edge.
     - low
     - Release counted from clk in every sample phase, conditions narrowed to the benches'.
     - ``make crossings-blocks`` and the four corners.
     - met: 0.186 to 0.481 us.
   * - F1
     - Units carved from the level shift only raise the common mode, and the failing crossing
       needs it lower.
     - high
     - A 4-bit code whose units stay at vref (no shift) or sit at vpump in the sample phase
       and fall to vss (0.3 V more shift than a unit from vref), with the 1.95 pF a side of the
       former shift capacitor and plain units, so no capacitance is added at the gate. The
       most it can move the gate down is about 0.3 V times its capacitance over the gate's,
       0.157 V at ss_lowcap.
     - Headroom in both phases, the found code's distance from the ends of its range, the gate
       capacitance over the codes, the gain rows at the codes found.
     - open (``cm-calibration`` in the pending list). Built and run in the channel at commit
       9b67670: 0.211 V of headroom at full scale at ss_lowcap with the excitation 5% high
       (0.2007 V at the sampling instant), the search at code 15 there and at ff_hot, gain
       1.869 to 2.099, and the four ss_lowcap rows met. Its clean-clone check missed
       ``gate_range`` at ff_hot and the trim and drift input spreads, so the code is not in
       the channel of this revision (design notes, "Calibration taken out of the channel").
   * - F2
     - A threshold that tracks vdd sets the code for the supply at enable.
     - high
     - The threshold is a follower copy at the followers' density whose gate sits at 8/9 of
       vref (the bias string's node, now a port of zamtic_bias), so a search holds the gate
       level. Planted fault ``threshold_from_supply`` (the copy's gate on vbp).
     - ``cmp_threshold`` at every corner and over 20 samples at tt, which catches the fault.
       The search at 1.98 V and 70 C run at 1.62 V and 0 C waits for the code in the channel.
     - comparator met: the flip lies within 0.3 mV of the intended threshold at the four
       corners and within 12.3 mV over the samples (clean-clone check of 9b67670); the fault
       reads 998 mV. At 9b67670 the search at 1.98 V and 70 C found code 13 at tt, which left
       0.399 V at 1.62 V and 0 C.
   * - F3
     - The comparator has no valid decision instant, and a code loaded on the fall of clk
       acts two cycles late.
     - high
     - The strobe is the clk rise that ends the amplify phase, and the pump's fall is to wait
       for the decision (go) while a search runs. A trial code loaded at rst's release gave
       only 82% of its step in its first cycle, and one loaded at the decision moved the
       plates while the gate floats (design notes); the load instant stays open.
     - ``cmp_decision`` and ``cmp_sequence`` at every corner.
     - comparator met: go rises 2.0 to 3.6 ns after the clk rise at the four corners. The
       logic's search and the phase generator's wait for go ran in the channel at 9b67670
       and are not in this revision.
   * - F5
     - With a search left on, the comparator would fire at the reading instant.
     - medium
     - The comparator is armed only while a search runs and draws no current otherwise.
     - ``cmp_idle`` and ``cmp_sequence`` at every corner; the count of strobes while ready is
       high waits for the search in the channel.
     - comparator met: 0.58 to 0.83 nA idle (clean-clone check of c93c108). At 9b67670 the
       channel counted no strobe while
       ready was high at any corner.
