Design review
=============

The plan of trugate-mux was reviewed against its specification before design work began. Each finding
below gives the failing case, its severity, the fix that the design carries, and the bench figure or the
recorded run that covers it. Figures named here are printed by the benches of the sign-off configuration
``signoff/trugate_mux.toml``; the results table of the README gives their values and the run that made them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The boost capacitors were re-armed only by the nA hold currents, so a channel reselected within
       tens of microseconds turned off slowly while the next one turned on.
     - serious
     - Each boost capacitor has a reset switch driven by the opposite phase: an NMOS from node B to VSSH
       gated by ON_N in on_driver, a PMOS from node B' to VDDH gated by OFF in off_driver.
     - mux bench, which reselects channel 0 at once and runs 0, 1, 0 with 1 us dwells:
       ``bbm_gap_ns``, ``settle_error_mv``
   * - R2
     - At ff_hot the boost charge lifts V_GS past 5.0 V, which the slow hold clamp cannot stop.
     - serious
     - C_on is sized at ss_cold with 4 V in. A fast clamp of six wide lvt diodes and a follower on S is
       connected from G to VSSH only while the boost runs: a detector copies the reference current and
       enables the clamp's switch while it exceeds eight hold currents. A passive fast clamp was tried and
       rejected (see the design notes).
     - vgs bench at every corner and over 20 mismatch seeds (``vgs_peak_v``), stress bench
   * - R3
     - With VDDL absent the level shifters came up in an unknown state and a channel could conduct at
       power-up.
     - serious
     - Both latches power up off by sizing and capacitance, and the up latch holds OFF_N low with VDDL and
       IBIAS absent. OFF_N low alone shuts the on-driver's mirror.
     - powerup bench, VDDL last with IBIAS late and VDDL first (``vgs_max_v``)
   * - R4
     - ON and OFF_N switched at once, so the two drivers fought while a boost fired.
     - serious
     - A sequencing chain in each level_shifter orders SH, OFF_N and ON on turn-on and the reverse on
       turn-off, 15 to 22 ns a step.
     - transition bench (``t_on_ns``, ``t_off_ns``) at every corner, stress bench
   * - R5
     - The code is held after start-up, and V_GS at a fixed code moves with temperature.
     - moderate
     - Cycling EN recalibrates. The drift is stated in the datasheet from the code sweep.
     - code sweep run at tt, ss_cold, ss_hot and ff_hot, recorded in ``doc/code_sweep.rst``
   * - R6
     - A stacked cascode in the on-driver's mirror stalled G near 6.5 V with 4 V in.
     - serious
     - The plan's wide-swing cascode with its own bias was tried and also failed: its fixed gate limits the
       boost current, and the mirror gate collapsed to 0.8 V (see the design notes). The mirror is a plain
       1:4 thick PMOS mirror of 4 um length, whose output needs only about 0.1 V at the hold current.
     - ron bench at every corner (``ron_ratio``), vgs bench at 4 V in
   * - R7
     - An off channel whose S followed OUT down could turn on.
     - serious
     - S is shunted to GND while the channel is off, and a 0.4 pF gate-source MIM gives G its share to S.
     - mux bench (``bbm_gap_ns`` counts unselected channels), stress bench (OUT swung 4 V in 100 ns while
       channel 0 is off)
   * - R8
     - The channels' VDDH pins were joined on chip, so their static current could not be measured.
     - moderate
     - VDDH_CH0 to VDDH_CH3 stay separate through trugate_mux.
     - mux bench (``idd_channel_ua``)
   * - R9
     - The calibration's bit window was too short for a full-size replica at ss_cold.
     - serious
     - The replica uses the channel's leaves with the switch and every capacitor at one eighth; bits take
       14 clocks after a 2 + 4 clock start and calibration ends at clock 62.
     - logic bench (``calibration_clocks``); code sweep beside the calibrated code, ``make code-sweep``
   * - R10
     - An off channel's drain, p-well and deep n-well form a vertical NPN that injects into OUT.
     - serious
     - The S shunt keeps every drain junction reverse-biased once S has settled. Both clamps hang from G
       through a PMOS switch gated by S and are parked at S while the channel is off, so no clamp junction or
       well forward-biases. The stress bench still finds S driven below GND at turn-off (see the pending list).
     - stress bench (``rating_margin_v``, junctions over 0.3 V count), tap bench (``i_tap_na``)
   * - R11
     - Four thick threshold drops could not be bracketed by a 4-bit DAC over corners.
     - serious
     - The hold clamp is three long lvt diodes, each in its own p-well, under a thick PMOS follower.
     - code sweep at every corner; vgs bench (``vgs_min_v``) at every corner and over 20 seeds
   * - R12
     - The off boost was budgeted with a 3.3 V drive that the up latch does not give.
     - moderate
     - C_off is sized at ss_cold. The shifter's OFF_N swing is 3.3 to 3.7 V over corners, deeper than the
       plan's estimate.
     - transition bench at ss_cold and ss_hot (``t_off_ns``)
   * - R13
     - Settling left out the gate: while G lags S, the current that recharges C_GS is drawn through the tap.
     - serious
     - Gate share to S of at least 0.9 and a boost that lands near the hold level.
     - mux bench (``settle_error_mv``) at every corner

Cases of the second review
--------------------------

Three more cases were raised by reading the plan. Each was checked with the shortest simulation that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Result
     - Covered by
   * - 1
     - Boost capacitors recover only through the hold current, so quick reselection joins two taps.
     - Already handled by the reset switches of R1. The mux bench now also runs 0, 1, 0 with 1 us dwells.
     - mux bench (``bbm_gap_ns``, ``settle_error_mv``)
   * - 2
     - The code is held for good, so warming from -20 C to 85 C after calibration takes V_GS below 2.6 V.
     - Holds for the design: the code sweep gives V_GS at the code found at the other temperature
       extreme. There is no periodic recalibration yet, so the case stays open on the pending list.
     - code sweep, ``doc/code_sweep.rst``
   * - 3
     - A second calibration starts with the replica's gate still charged and drives it past 5.5 V.
     - Does not hold: the replica has its own off_driver, whose sink and follower hold GREP at -V_off
       while REP_EN is low, and its boost capacitor is reset like the channel's.
     - recal bench (``grep_peak_v``), an own row of the configuration
