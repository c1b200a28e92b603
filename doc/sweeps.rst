Recorded sweeps
---------------

The make targets below run longer than CI allows. Their results are recorded here with
their failures. Each writes its log and an rst table under ``build/sweeps/``.

Mismatch, 100 samples
~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` runs the trim bench with 100 fixed-seed samples at tt, ss_cold and
ff_hot, each at 1.8 V and 27 C, and ``make mismatch SEED=20261221`` draws another 100. Both
ran on this revision. Every one of the 600 samples meets the offset, span and step limits.
The worst trimmed offset is 0.799 mV (default seed, tt), the untrimmed 3 sigma is at most
3.12 mV, the average step lies between 1.590 and 1.602 mV, and the array spans at least
25.42 mV down and 23.86 mV up from the untrimmed offset. Samples 612210026 and 612210064 of
the second seed, whose inputs chattered before the 1 TOhm leak, now trim to 0.367 and
0.631 mV with a spread of 3.3 uV. One sample of the default seed, ff_hot sample 70, reads
a spread of 10.3 uV against the 10 uV of the ``trim_input_spread`` row, so that target ends
in failure. About 9 uV of such a spread is the array's own load on the sensor, which moves
the sampled input by about 0.3 uV a code, and the rest is the solver's. The 20 samples of
the check itself read at most 8.3 uV. The tables that the targets write are
``build/sweeps/mismatch_seed0.rst`` and ``build/sweeps/mismatch_seed20261221.rst``.

.. list-table::
   :header-rows: 1

   * - seed
     - corner
     - trimmed offset (mV)
     - untrimmed mean (mV)
     - untrimmed 3 sigma (mV)
     - step (mV)
     - span down, least (mV)
     - span up, least (mV)
     - spread, greatest (uV)
   * - default
     - tt
     - -0.7546 to 0.7992
     - 0.06475
     - 2.66
     - 1.6 to 1.602
     - -25.59
     - 24
     - 4.7
   * - default
     - ss_cold
     - -0.7676 to 0.7853
     - 0.05396
     - 2.816
     - 1.591 to 1.593
     - -25.45
     - 23.86
     - 3.2
   * - default
     - ff_hot
     - -0.7645 to 0.7893
     - 0.07709
     - 2.508
     - 1.592 to 1.593
     - -25.44
     - 23.88
     - 10.3
   * - 20261221
     - tt
     - -0.7921 to 0.7926
     - 0.1996
     - 2.96
     - 1.6 to 1.602
     - -25.58
     - 24
     - 7.5
   * - 20261221
     - ss_cold
     - -0.7902 to 0.7694
     - 0.1969
     - 3.119
     - 1.591 to 1.593
     - -25.45
     - 23.86
     - 3
   * - 20261221
     - ff_hot
     - -0.7939 to 0.7693
     - 0.2036
     - 2.797
     - 1.591 to 1.594
     - -25.42
     - 23.88
     - 7.9

Crossings
~~~~~~~~~

``make crossings`` runs the channel's transfer and the settle bench at the 17 crossings of
process, supply, temperature and passives at both ends of the excitation tolerance, 68 runs,
and then each block's shortest bench at the same crossings (``make crossings-blocks``, 85
runs). The channel table below was recorded before the control logic and the 1 TOhm leak on
every node were added, with the channel bench of that time in place of the transfer bench,
and was not run again on this revision. The analog blocks and the drawn core have not
changed since. The block table was run again on this revision. Each place is named as the
crossing and the excitation.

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
its phases overlap by at most 0.11 mV, and p2d follows p2 by at least 22.2 ns. Counted from
the clk rise over every whole sample phase, the first after each enable among them, the
input reset releases 186.7 to 480.8 ns after it. The latest is at ss, 1.62 V, 70 C in the
later sample phases, where p1 follows clk by 105 ns, and leaves 119 ns before the
excitation rises at 0.6 us. The pump lift (p2d) follows the clk fall by 42.9 to 103.2 ns.
The trim array's step is 1.504 to 1.595 mV, inside the 1.5 to 1.75 mV of the ``trim_step``
row, which holds it at 1.8 V and 27 C. Its lowest step is at ss, 1.62 V, 70 C with the
passives low, 0.3% above the floor. Its differential nonlinearity is at most 0.141 LSB, at
ss, 1.62 V, 0 C with the passives high, against under 0.01 LSB at 1.8 V. It is largest
where the supply is 1.62 V and the vref switches are weakest. No row holds it off 1.8 V and
27 C. The followers' gain is 0.960 to 0.972 and they settle in 228 to 256 ns. The drawn
core's gain is 1.861 to 2.105 against the 1.76 to 2.24 of ``core_gain``. The stability
bench's worst phase margin is 63.1 deg at ff, 1.98 V, 0 C with the passives high, and 64.0
deg at ff, 1.62 V, 0 C with the passives high, above the 60 deg limit but under the 65 deg
budget. At the other 15 crossings it is 65.6 to 74.8 deg.

.. list-table::
   :header-rows: 1

   * - where
     - clkgen.early_amplify_edges
     - clkgen.short_sample_phases
     - clkgen.overlap_max_v
     - clkgen.p2_to_p2d_min_ns
     - clkgen.rst_release_clk_min_ns
     - clkgen.rst_release_clk_max_ns
     - clkgen.clk_to_p2d_rise_max_ns
     - trimdac.step_mv
     - trimdac.dnl_lsb_max
     - stability.phase_margin_deg
     - follower.gain
     - follower.t_settle_ns
     - core.gain
   * - ff_1v62_0c_high
     - 0
     - 0
     - 2.025e-05
     - 31.37
     - 246.2
     - 311.4
     - 69.02
     - 1.529
     - 0.1178
     - 64.04
     - 0.9663
     - 230.2
     - 1.878
   * - ff_1v62_0c_low
     - 0
     - 0
     - 2.635e-05
     - 31.2
     - 246
     - 310.9
     - 68.35
     - 1.523
     - 0.09228
     - 70.17
     - 0.9663
     - 230.2
     - 2.105
   * - ff_1v62_70c_high
     - 0
     - 0
     - 5.047e-05
     - 37.67
     - 309.9
     - 377.8
     - 74.4
     - 1.55
     - 0.002745
     - 66.29
     - 0.9601
     - 255.2
     - 1.861
   * - ff_1v62_70c_low
     - 0
     - 0
     - 6.493e-05
     - 37.69
     - 309.7
     - 376.9
     - 73.91
     - 1.595
     - 0.0104
     - 71.86
     - 0.9601
     - 255.2
     - 2.085
   * - ff_1v98_0c_high
     - 0
     - 0
     - 4.918e-05
     - 22.2
     - 186.9
     - 227.7
     - 43.53
     - 1.587
     - 0.003842
     - 63.1
     - 0.9665
     - 228.3
     - 1.877
   * - ff_1v98_0c_low
     - 0
     - 0
     - 7.621e-05
     - 22.5
     - 186.7
     - 227.7
     - 42.95
     - 1.586
     - 0.003976
     - 69.18
     - 0.9665
     - 228.3
     - 2.105
   * - ff_1v98_70c_high
     - 0
     - 0
     - 9.216e-05
     - 28.3
     - 246.1
     - 292.3
     - 50.21
     - 1.583
     - 0.004143
     - 65.65
     - 0.9603
     - 253.3
     - 1.861
   * - ff_1v98_70c_low
     - 0
     - 0
     - 0.0001029
     - 28.57
     - 245.8
     - 291.6
     - 50.35
     - 1.588
     - 0.003576
     - 71.21
     - 0.9603
     - 253.3
     - 2.086
   * - ss_1v62_0c_high
     - 0
     - 0
     - 1.902e-05
     - 41.97
     - 313.6
     - 406.2
     - 96.92
     - 1.528
     - 0.1405
     - 66.85
     - 0.9714
     - 230.6
     - 1.879
   * - ss_1v62_0c_low
     - 0
     - 0
     - 1.96e-05
     - 41.65
     - 313.5
     - 405.3
     - 95.96
     - 1.52
     - 0.1069
     - 72.5
     - 0.9714
     - 230.6
     - 2.101
   * - ss_1v62_70c_high
     - 0
     - 0
     - 1.494e-05
     - 49.1
     - 384.3
     - 480.8
     - 103.2
     - 1.524
     - 0.01901
     - 69.77
     - 0.9662
     - 256.4
     - 1.863
   * - ss_1v62_70c_low
     - 0
     - 0
     - 1.598e-05
     - 48.9
     - 383.9
     - 479.5
     - 102.8
     - 1.504
     - 0.1249
     - 74.84
     - 0.9662
     - 256.4
     - 2.086
   * - ss_1v98_0c_high
     - 0
     - 0
     - 2.315e-05
     - 29.4
     - 233
     - 287.2
     - 58.15
     - 1.586
     - 0.002793
     - 65.83
     - 0.9718
     - 228.1
     - 1.879
   * - ss_1v98_0c_low
     - 0
     - 0
     - 5.064e-05
     - 29.1
     - 232.8
     - 286.7
     - 57.78
     - 1.583
     - 0.005649
     - 71.49
     - 0.9718
     - 228.1
     - 2.103
   * - ss_1v98_70c_high
     - 0
     - 0
     - 2.264e-05
     - 36.58
     - 302.6
     - 365.3
     - 68.3
     - 1.582
     - 0.003289
     - 69.1
     - 0.9665
     - 254.1
     - 1.864
   * - ss_1v98_70c_low
     - 0
     - 0
     - 2.807e-05
     - 36.75
     - 302.4
     - 364.6
     - 67.8
     - 1.586
     - 0.004121
     - 74.19
     - 0.9665
     - 254.1
     - 2.085
   * - tt_1v62_70c
     - 0
     - 0
     - 1.969e-05
     - 42.71
     - 343.2
     - 422.9
     - 86.6
     - 1.563
     - 0.01123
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


Skewed corners
~~~~~~~~~~~~~~

``make skew`` ran the channel, settle and gain benches at sf and fs, at 1.62 V, 0 C and at
1.98 V, 70 C, at the nominal and the high excitation, 24 runs in 6.5 minutes on 8 cores,
before the control logic and the leak were added, and was not run again on this revision.
Gain, residual, memory, sample settling, settling and gate range hold. The residual is 0.144
to 0.281 mV, where the run of an earlier revision, with the trapezoid rule at 5 ns, gave up
to 0.454 mV. One figure misses: with the excitation 5% high, the headroom at the end of the
amplify phase is 0.131 V at sf, 1.62 V, 0 C, the same held common-mode fault as at the ss
crossings (C7). The target therefore ends in failure. On the revision before the final clear
switches of the trim array, the settling took 1195 ns at fs, 1.62 V, 0 C and the residual
was 0.75 mV at fs, 1.98 V, 70 C. Both came from the leakage of the old clear switches. The
skewed corners are recorded and gate nothing. The table is the one that ``make skew`` writes
to ``build/sweeps/skew.rst``.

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

Model records
~~~~~~~~~~~~~

``make model-record`` runs the model bench at each corner with a coherent record of 8192
samples (251 periods) at 300 mVppd, with the parameters fitted at that corner. The record
gives the same THD as the check's 1024 samples to the last digit shown. The held transfer
is fitted as b1 x + ... + b5 x^5 on the gates' difference in volts.

.. list-table::
   :header-rows: 1

   * - corner
     - THD (dBc)
     - b1
     - b3 (1/V2)
     - b5 (1/V4)
     - trim step (mV)
     - sampled gate common mode (V)
     - output common mode (V)
   * - tt
     - -67.42
     - 1.978
     - -0.137
     - -0.330
     - 1.589
     - 0.870
     - 1.052
   * - ss_cold
     - -64.97
     - 1.880
     - -0.175
     - -0.246
     - 1.579
     - 0.858
     - 1.074
   * - ff_hot
     - -66.54
     - 2.085
     - -0.167
     - -0.558
     - 1.583
     - 0.879
     - 1.024
   * - ss_lowcap
     - -60.77
     - 2.100
     - -0.145
     - -6.634
     - 1.580
     - 0.912
     - 1.325

``make model-sine`` runs a coherent sine of 64 samples (7 periods) at 300 mVppd through the
whole channel at transistor level, with the logic and the extracted core, and runs the
model on the same sampled inputs. It shows that the model follows the transistors where
the transfer bends.

.. list-table::
   :header-rows: 1

   * - corner and excitation
     - transistors (dBc)
     - model on the same inputs (dBc)
     - model, 1024-sample record (dBc)
     - THD of the sampled input (dBc)
   * - tt, 3.05 V
     - -68.4
     - -67.4
     - -67.4
     - -122
   * - ss_lowcap, 3.2025 V
     - -43.5
     - -43.3
     - -43.3
     - -96
