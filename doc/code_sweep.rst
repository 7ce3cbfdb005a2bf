.. Recorded from the run named below; rerun it with ``make code-sweep``.

Code sweep
==========

The replica's settled gate-source voltage (GREP, with its S at GND) is held at each DAC code for 12 us
and read at the end of the step. The run is ``signoff sim signoff/trugate_mux.toml code_sweep --corner
tt,ss_cold,ss_hot,ff_hot`` on the schematic at commit 9fddf20 (the deck is ``benches/code_sweep.sp``).
The calibrated code of each corner is the one that the whole-mux bench found at the same corner in the
sign-off run of that commit; it agrees with the largest code whose V_GS does not exceed VREF = 3.0 V.

.. list-table:: Replica V_GS (V) by DAC code
   :header-rows: 1

   * - Code
     - ss_cold
     - tt
     - ss_hot
     - ff_hot
   * - 0
     - 2.751
     - 2.531
     - 2.416
     - 2.556
   * - 1
     - 2.846
     - 2.619
     - 2.515
     - 2.688
   * - 2
     - 2.909
     - 2.688
     - 2.593
     - 2.797
   * - 3
     - 2.960
     - 2.746
     - 2.657
     - 2.889
   * - 4
     - 3.006
     - 2.798
     - 2.714
     - 2.976
   * - 5
     - 3.046
     - 2.844
     - 2.764
     - 3.050
   * - 6
     - 3.083
     - 2.885
     - 2.810
     - 3.119
   * - 7
     - 3.116
     - 2.924
     - 2.853
     - 3.182
   * - 8
     - 3.148
     - 2.961
     - 2.894
     - 3.248
   * - 9
     - 3.178
     - 2.995
     - 2.933
     - 3.304
   * - 10
     - 3.205
     - 3.027
     - 2.968
     - 3.358
   * - 11
     - 3.231
     - 3.057
     - 3.001
     - 3.408
   * - 12
     - 3.256
     - 3.086
     - 3.034
     - 3.459
   * - 13
     - 3.280
     - 3.114
     - 3.064
     - 3.505
   * - 14
     - 3.302
     - 3.140
     - 3.094
     - 3.550
   * - 15
     - 3.324
     - 3.165
     - 3.122
     - 3.593

Calibrated codes and range
--------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated code
     - V_GS at that code (V)
     - Largest step (V)
   * - ss_cold
     - 3
     - 2.960
     - 0.095
   * - tt
     - 9
     - 2.995
     - 0.088
   * - ss_hot
     - 10
     - 2.968
     - 0.100
   * - ff_hot
     - 4
     - 2.976
     - 0.132

Code 0 gives 2.751 V at ss_cold, under the 2.9 V that the plan asks of it, and code 15
gives 3.593 V at ff_hot, over 3.1 V, so the DAC brackets VREF at every corner with at
least 3 codes below the calibrated one and 5 above it. No step exceeds 0.15 V.

Drift at a held code
--------------------

The code is held after calibration until EN falls. Slow transistors calibrated at -20 C take code
3; held while the die warms to 85 C, that code gives 2.657 V, which still meets the
2.6 V of the specification by 0.057 V. Calibrated at 85 C (code 10) and cooled to -20 C, the
same die gives 3.205 V. The margin at the warm end is small and has not been run
over mismatch, so you should recalibrate (cycle EN) after a large rise of temperature. Fast
transistors at -20 C were not simulated.
