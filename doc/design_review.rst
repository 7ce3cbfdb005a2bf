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

Findings of the review of the first cut
---------------------------------------

The first cut of the whole mux was reviewed again from its sign-off run, with a few schematic runs at a
fast and cold corner. The table gives each finding, the fix that the design now carries and the figure
that covers it. Unless a run is named, the figures are those of the sign-off run at commit fb09abd on
the extracted channel, which the README's results table lists in full.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At turn-off S was pulled about 1 V below GND once the switch opened, forward-biasing the shunt's
       drain and the hold follower's n-well, and OUT dipped during the break-before-make gap.
     - serious
     - SH rises with the fall of ON, before the off boost starts, and the shunt is 16 um wide. M_off is
       weak (0.5 um / 2 um), so the tap can follow G down.
     - mux bench (``out_gap_min_v``, -0.026 V worst, ff_cold); stress bench (``rating_margin_v``), met on
       the schematic and missed on the extracted channel (-0.34 V worst, ss_cold), which the pending list
       holds with its cause
   * - R15
     - At turn-on SH released S before the boost, and the rising G kicked the floating S past the drain
       junctions.
     - serious
     - The NAND that releases SH takes ON itself, so S is held until the boost has started.
     - stress bench (``rating_margin_v``); on the extracted channel S still rises 0.57 V above OUT for
       about 1 ns at a turn-on (stress bench at tt), part of the pending ``device_ratings`` row
   * - R16
     - FB floated once the boost detector opened, forward-biasing the fast clamp follower's drain.
     - serious
     - FB and PB are parked by ON_N while the channel is off, F4 and P3 by SH, and MIM capacitors from
       F4 and P3 to S divide the edges of the followers' wells. No node of the fast clamp floats while it
       is idle.
     - stress bench (``rating_margin_v``): the eight worst devices that it lists at each corner of the
       extracted channel include none of the fast clamp
   * - R17
     - The boost overshot the hold level and drained through the hold clamp for about 15 us, which set
       the settling error (two channels of four within 1 mV at ff_cold).
     - serious
     - The boost ends in three stages (fast clamp, tracking clamp at the hold level, hold clamp), each
       switched by a detector of the boost current. On the extracted channel the clamp strings' well
       capacitance set C_on to 14 x 14 um and M_on to 4 um, so that G also follows a 4 V step of S.
     - mux bench (``settle_error_mv``, 0.785 mV worst, ff_hot; ``channels_ok``); vgs bench, which reads V_GS after
       20 us and prints its drift (``vgs_min_v``, 2.94 V worst, ff_hot; 2.762 V over 20 seeds at tt)
   * - R18
     - There was no fast and cold corner.
     - serious
     - The corner ff_cold is part of the locked limits, and every row runs there. The code sweep gains
       ff_cold.
     - every row at ff_cold; ``doc/code_sweep.rst``
   * - R19
     - The specification's cascoded PMOS current source was not built, so V_GS fell by 0.10 to 0.19 V
       over the input range.
     - serious
     - Cascode M2C on the 1:8 mirror, biased by a long diode that the copy M4X of M_on feeds, so the boost
       current still passes; a two-diode clamp keeps PC within 5.5 V of VDDH.
     - vgs bench (``vgs_spread_mv``, 46.7 mV worst, ss_cold), ron bench (``ron_ratio``, 1.03 worst, ff_cold)
   * - R20
     - The code is held after start-up, so V_GS drifts below 2.6 V if the die warms after a cold start.
     - serious
     - After the search the replica and comparator wake every 512 clocks for a search bit's 18 clocks,
       and the code moves one step toward VREF, held until the next select edge. A trim-load input
       starts tracking from a given code.
     - logic bench (``failures``) against a drifting comparator threshold; ``make tracking``, channel 0
       at ss_hot from code 8 and at ss_cold from code 14 at commit 711138c (record "Tracking from the
       other temperature end"): settled V_GS at least 2.765 V, peak at most 3.808 V
   * - R21
     - SEL is decoded before it is registered, so a SEL edge in the setup window can turn two channels
       on for half a clock.
     - moderate
     - SEL is registered in two bits, decoded, and ANDed with a falling-edge copy of the decode, with
       the select timing unchanged.
     - logic bench (``failures``), SEL moved on and within 2 ns of the sampling edge
   * - R22
     - The replica's gate rose 0.55 to 0.77 V during power-up.
     - moderate
     - The replica is the channel's own leaves at full size with its own S, and a keeper in every off
       driver sinks the leakage that lifts G while no hold current flows.
     - powerup bench (``vgs_max_v``, 0.231 V worst, ss_hot)
   * - R23
     - The on channel drew more current from VDDH at ff_hot than its mirrors explain.
     - moderate
     - Explained, no fault. Probing the on channel at its calibrated code (driver bench, schematic, codes
       12 at tt and 5 at ff_hot) gives 0.118 and 0.195 uA into G, and 0.062 and 0.095 uA in the reference
       leg and its three copies. The hold clamp's lvt diodes need more current at 85 C for the same V_GS,
       so calibration sets a larger hold current, and every copy follows it. The rest of the channel's
       current (about 0.11 uA at tt and 0.22 uA at ff_hot) was not broken down further. The off
       follower's body current, met on the way, was a fault and is mended (see the design notes). The row
       is stated at tt.
     - mux bench (``idd_channel_ua``, 0.313 uA at tt, 0.603 uA at ff_hot)
   * - R24
     - The stress bench drove a tap from 50 ohm and the vgs bench never turned a channel on with IN and
       OUT far apart.
     - moderate
     - Every tap is behind 10 kohm (the transition bench keeps the 50 ohm source that its row names), and
       the vgs bench takes its peak over five turn-ons, with IN and OUT at 0/0, 4/0, 4/4, 0/4 and 2/0 V.
     - stress and vgs benches (``vgs_peak_v``, 4.56 V worst, ff_cold; 4.100 V over 20 seeds at tt)

Findings of the review of the drawn channel
-------------------------------------------

The drawn channel of commit 62d2f09 was reviewed from its extraction and the benches' runs. Every row but
``device_ratings`` was met at the five corners; the findings say why that row is missed and what else
stood in the way. Unless a run is named, the figures are those of the sign-off run at commit c0f09f1 (a clean clone's ``bash .ci/run``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - S still floated at turn-on until G reached the pair's threshold, so G lifted it over the pair's
       drains (margin -0.295 V at ss_cold) and the replica's S over its grounded drains on every wake.
     - serious
     - A small NMOS in a p-well at S, gated by G, senses the pair's own V_GS. Its drain SNS sets a latch
       in the level shifter, and SH falls only once it is set. The replica has the same leaves.
     - stress bench: the pair's drains are no longer among its worst junctions (note "S floating at turn-on");
       vgs bench (``overlap_charge_pc`` 0.59 to 1.56 pC and ``overlap_ns`` 44 to 51 ns with IN and OUT at 4 V); mux bench (``settle_error_mv`` 0.908 mV worst at ff_hot, ``bbm_gap_ns`` 461 ns least at ss_hot)
   * - R26
     - The clamp strings are dragged at turn-off: T follows G down through M11 while N1 keeps its charge
       (-0.340 V at ss_cold), and PB floats at VSSH and is coupled under it on a tap step.
     - serious
     - PB and FB have a catch, an NMOS from GND gated by NHOLD. A one-way connection from G (a thick
       NMOS diode in a p-well at S) was drawn and removed the forward bias at T, but with the three-diode
       hold clamp the DAC brackets VREF only at 16:1, the cold corners then calibrate at codes 0 and 1,
       and ron_flatness was missed at ss_cold (1.435). It is not kept; T still follows G.
     - stress bench (``rating_margin_v``, open on the pending list); note "One-way connection of the clamp
       strings (tried, not kept)" with its runs and code sweep at commit ac0d57a
   * - R27
     - The drawn channel routed high-impedance nodes beside swinging ones at one 0.7 um rule (G to DFN
       10.9 fF).
     - serious
     - The script's router keeps G, S, B, BP, NG and the keeper's inner nodes 2 um from the strings, the
       detectors, PB, FB and the mirror lines. They are not drawn on hand-placed tracks.
     - ``make couplings`` (table in the layout note: G to DFN 0.35 fF); DRC, LVS and the planted
       layout fault of ``signoff/analog_switch.toml``
   * - R28
     - The mismatch rows ran their 20 seeds at tt only.
     - moderate
     - ``make mismatch-corners`` runs the vgs bench over 20 seeds at ff_hot and ff_cold and writes
       ``doc/mismatch_corners.rst``, which the datasheet names.
     - recorded run (``doc/mismatch_corners.rst``, at commit 24adbee, whose circuits are those of c0f09f1):
       settled V_GS at least 2.764 V (ff_hot, mean less 3 sigma 2.619 V), peak at most 4.624 V (ff_cold)
   * - R29
     - The stress bench rated one deck, with no EN fall, no tracking wake and no supply ramp.
     - moderate
     - The stress bench rates six decks: switching, EN dropped with channel 0 on, a tracking wake whose
       step is applied at a select edge, and power-up with VDDL last, VDDL first and VSSH last with a tap
       at 4 V. Each deck prints its own margin.
     - stress bench (``rating_margin_*_v``); note "Stress bench"
   * - R30
     - No simulation carried the isolated wells' junction capacitance.
     - moderate
     - ``make well-caps`` adds each well's junction capacitance from the kit's diode models to the
       extraction and runs the stress bench at ss_cold and ff_cold.
     - recorded run (``doc/well_capacitance.rst``) on the design of c0f09f1: -0.555 V at ss_cold and -0.911 V
       at ff_cold with the wells, against -0.387 V on the bare extraction
