Tracking from the other temperature end
=======================================

The hold code follows the die's temperature one step per wake (every 512 clocks), and a step reaches the
DAC only at a select of another channel. These runs show it on transistors. Channel 0 starts from the code
that calibration finds at the other end of the temperature range, loaded through TRIM_LOAD and TRIM, with
its tap at 4 V behind 10 kohm and 5 pF on OUT. SEL takes channel 1, which is not placed, for 2 us after
each wake, so every wake is followed by a select edge that applies its step. Each line is read just
before the next wake, about 510 us after channel 0 came back on.

The runs are ``signoff sim signoff/trugate_mux.toml tracking --corner ss_hot`` and ``--corner ss_cold``
at commit 711138c (``make tracking``, the deck ``benches/tracking.sp``), on the extracted channel, with
the nominal devices and no mismatch. They took 47.6 and 51.3 CPU-minutes.

.. list-table:: ss_hot (85 C), started from code 8, the code found at ss_cold
   :header-rows: 1

   * - Step
     - Applied code
     - Settled V_GS (V)
     - Peak V_GS since the last select (V)
   * - 0
     - 8
     - 2.765
     - 3.037
   * - 1
     - 9
     - 2.801
     - 3.330
   * - 2
     - 10
     - 2.836
     - 3.343
   * - 3
     - 11
     - 2.869
     - 3.355
   * - 4
     - 12
     - 2.901
     - 3.366
   * - 5
     - 13
     - 2.931
     - 3.377
   * - 6
     - 14
     - 2.961
     - 3.387
   * - 7
     - 15
     - 2.989
     - 3.398
   * - 8
     - 14
     - 2.961
     - 3.410

.. list-table:: ss_cold (-20 C), started from code 14, the code found at ss_hot
   :header-rows: 1

   * - Step
     - Applied code
     - Settled V_GS (V)
     - Peak V_GS since the last select (V)
   * - 0
     - 14
     - 3.176
     - 3.176
   * - 1
     - 13
     - 3.153
     - 3.808
   * - 2
     - 12
     - 3.130
     - 3.802
   * - 3
     - 11
     - 3.106
     - 3.796
   * - 4
     - 10
     - 3.081
     - 3.789
   * - 5
     - 9
     - 3.054
     - 3.781
   * - 6
     - 8
     - 3.026
     - 3.773
   * - 7
     - 7
     - 2.994
     - 3.764
   * - 8
     - 6
     - 2.962
     - 3.752

At ss_hot the code climbs from 8 to the corner's calibrated 14 in six wakes and then cycles between 14
and 15, and the settled V_GS is never below 2.765 V (at least 2.6 V). At ss_cold the code falls one step
a wake, and the peak V_GS is never above 3.808 V (at most 5.0 V). The ss_cold run ends at code 6 after
eight wakes, two codes below the 8 that the start-up search found at ss_cold in the sign-off run. The
replica reads 2.989 V at code 6 and 3.020 V at code 7 in the code sweep at ss_cold, so tracking is
expected to settle into the cycle between 6 and 7 there, but the run was not long enough to show the turn.
A channel that stays selected keeps its code, so the settled V_GS at each step is that of a channel
selected after the step.
