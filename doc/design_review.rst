Design review
=============

The plan was reviewed before design work, and again after the first cut had been run at
cases that its own benches did not cover. Each finding is kept here with its failing case,
its severity, the fix and the row or run that covers it. Figures in the state column come
from ``signoff run signoff/zamtic.toml`` with the drawn core extracted and every other
block from its schematic, unless a row names another run.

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
     - MOS capacitor sized from a Cgg(Vg) bench with the combined models: 26 fingers of
       5 by 4 um a side, with the 1.47 pF shift capacitor and the trim array in place.
     - ``gain`` and ``function`` rows at tt, ss_cold and ff_hot.
     - met: 1.96 to 2.16 (function), 2.02 to 2.16 (gain).
   * - R2
     - Output clips near vdd at 1.62 V, and a common-mode servo through the follower
       current collapses the current.
     - high
     - ``pfet_01v8_lvt`` follower with body tied to source, current fixed from the
       reference, no common-mode servo.
     - ``settling`` and ``headroom`` rows at every corner (``settle.headroom_v`` at
       full-scale output).
     - met: settling 99 to 133 ns; ``headroom`` row 0.197 V at ss_cold, 1.62 V.
   * - R3
     - Trim step grows with the MIM corner and the half step passes 1 mV.
     - high
     - 3 by 3 um units built one by one, vtrim of 0.245 V tapped from vref, equal
       switch resistance per unit.
     - ``offset_trimmed`` and ``offset_untrimmed`` rows at every corner; ``trim.step_mv``
       and the span of every sample.
     - met, with little margin: worst trimmed offset -0.888 mV at ss (step 1.82 mV);
       untrimmed 3 sigma 3.3 mV.
   * - R4
     - A continuous loop around a clocked replica settles on the mean and starves the
       followers when the clock stops.
     - high
     - No loop servoes the common mode; the current reference and vpump loops see no
       clocked node.
     - ``stability`` row (loop probe and step) at every corner; clock stopped in the
       sample phase in the ``startup`` bench.
     - met: 68.4 deg worst; vbp moves 0.26 mV or less and vpump 0.66 mV or less after
       the clock stops.
   * - R5
     - sf and fs move the capacitor and the follower in opposite senses.
     - medium
     - Follower current fixed from the reference.
     - Recorded skew run at sf and fs.
     - not run yet: the skew target is not written.
   * - R6
     - Code 16 leaves one unit of imbalance.
     - medium
     - One fixed unit on each side, to vss on the p side and to vtrim on the n side.
     - ``trim.offset_15_mv`` and ``trim.offset_17_mv`` with the mid-scale offset.
     - met: -0.0003 mV at code 16 and -1.61 and +1.61 mV at codes 15 and 17
       (development run of the trim bench at tt, without mismatch).
   * - R7
     - A 32-code sweep with the logic at transistor level takes hours on 2 cores.
     - medium
     - The search runs inside one transient with stops; drift trims once and restarts
       at 0 and 70 C in the same run; the code pins are driven directly.
     - CPU time of each bench printed by CI.
     - met: the spec check took 11 min on 8 cores, 70 CPU min in all.
   * - R8
     - Gain 2.5% from the upper limit at ff_hot.
     - medium
     - Gain centred near 2.0 at tt.
     - ``gain`` row at ff_hot.
     - met: 2.16 at ff_hot, 3.5% from the limit.
   * - S1
     - The sampled voltage does not depend on the sensor capacitance, so the output
       carries no pressure.
     - high
     - Sensor capacitors in series with the inputs; ``rst`` clears inputs and gates to
       vss early in the sample phase, then the excitation steps by 3.05 V.
     - ``sensor_response`` row at every corner (``channel.sensor_mv_per_pct``), pressure
       swept from -15% to +15%.
     - fixed: 10.1 to 10.9 mV of input for each percent of pressure.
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
     - fixed: margin 0.199 V or more at every corner.
