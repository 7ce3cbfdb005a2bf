Channel model
=============

The Python package ``model/`` predicts one channel's on-resistance, turn-on and turn-off times, tap error
and sampled thermal noise from a few block fixtures that it simulates itself at the corner being judged.
It is run as the command bench ``model`` of ``signoff/trugate_mux.toml``, which also runs a short turn-on
and turn-off of the transistors and prints the model's errors against them (row ``model_t_on`` of the
specification, and the own row ``model_t_off``, each at most 15 % at every corner). The figures of a run are listed in ``doc/model_records.rst``.

The bench simulates the extracted analog_switch with the schematics of level_shifter, bias_gen and
hold_dac, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, at the fixed hold code 8 (the code of the
switch_block bench). There is no calibration and no logic co-simulation. The select edge is a 1 ns ramp
into a kit sky130_fd_sc_hd__buf_2 buffer, as the logic gives it. Internal nets of the extracted channel
(G, S) are reached by their flattened names, for example ``xron.xswitch.g``, and the gate is forced there
by a voltage source where a fixture needs it. No result is kept between runs.

Fixtures
--------

.. list-table::
   :header-rows: 1

   * - Fixture
     - Circuit
     - What the model takes from it
   * - ron
     - Channel on, 100 uA from IN to OUT, V_IN swept 0 to 4 V
     - The driver's V_GS at each input, and the channel's own DC R_on for comparison
   * - pair
     - Channel on, IN at 2 V and OUT 50 mV below, the gate forced from 2.2 to 4.2 V above S
     - The pair's equation, fitted
   * - tap
     - Channel on with only 5 pF on OUT, and off with OUT at 0 V and at 4 V, the tap swept 0 to 4 V
     - The largest DC tap current
   * - states
     - The transition load (4 V through 50 ohm, 1 kohm), channel on and channel off
     - The gate's off and on levels, and OUT's settled level
   * - ramp
     - The transition load without its 20 pF, the gate forced from its off to its on level in 20 ns
     - The gate charge against OUT's level
   * - boost
     - The select edge into the level shifter, the gate held at half the hold V_GS, IN and OUT at GND
     - The level shifter's delay to ON, and the charge that the boost and then the hold current deliver
   * - release
     - The select falling, with the gate held at three states: the on state (G and S at their on levels),
       half the hold V_GS above a grounded S, and halfway between the two; IN and OUT held at S
     - The charge that the drivers and clamps take out of the gate after the select falls, at each
       held gate level
   * - drain
     - The select low, so that the shunt holds S down; IN behind the tap's 50 ohm; OUT held at 0, 1 and
       2 V and at its on level; the gate forced from its on to its off level in 20 ns, and once more in
       40 ns at OUT's on level
     - The gate's charge against its level, and the current that the channel draws from OUT against the
       gate's level and OUT's
   * - turn_on
     - The select edge, the transition load with 20 pF, the gate free
     - The transistors' t_on and t_off (the reference, not a model input)
   * - noise
     - Channel on at 2 V in, tap behind a silent 10 kohm, 5 pF on OUT; then a resistor in its place
     - The noise estimate

Equations
---------

The pair's body is tied to S, so its resistance follows V_GS alone:

.. math::

   R_{on} = R_s + \frac{1}{\beta\,(V_{GS} - V_T)}

R_s, beta and V_T are fitted to the pair fixture; every point must fall within 2 %. R_on over the input
range is this equation at the driver's V_GS from the ron fixture.

The turn-on time is the level shifter's delay from CH_EN at 0.8 V to ON at mid-swing, then the time that
the boost takes to charge the gate while OUT follows. The boost fixture gives the charge Q(t) delivered
after ON's mid-swing (the paper's transition analysis, t_on = Q_req / I, with a current that decays as
the boost capacitor charges). The ramp fixture gives OUT's level V_s(Q) at each gate charge with the
load's resistor alone. The channel is then a resistance that moves with its gate, so OUT relaxes toward
V_s through the Thevenin resistance of the tap, channel and load:

.. math::

   C_L \frac{dV_{OUT}}{dt} = \frac{V_s(Q(t)) - V_{OUT}}{R_L\,(1 - V_s / V_{tap})}

with R_L = 1 kohm, C_L = 20 pF and V_tap = 4 V. t_on ends where V_OUT reaches 90 % of its value 5.9 us
after the select, exactly as the transition bench takes it. The model also gives the time to 90 % of
OUT's settled level from the states fixture (``t_on_settled_model_ns``, own row
``model_t_on_settled``, at most 250 ns). The two agree on a healthy channel. They differ where the
boost leaves the gate short, because the gate then creeps on its hold current for microseconds and OUT
has not settled 5.9 us after the select.

The turn-off time runs from CH_EN falling through 0.8 V until OUT falls to 10 % of its on level, as the
transition bench takes it. Two states describe it: the charge Q taken out of the gate since the select
fell, and V_OUT. The drain fixture's two ramps at OUT's on level give the gate's capacitance apart from
what its clamps and drivers carry at rest: at one gate level the fast ramp takes C s - I_rest out of the
gate and the slow one C s / 2 - I_rest, so C s / 2 is their difference, and Q(V_G) is the integral of C
from the on level down. The release fixture gives the current I_rel(t, V_G) that the drivers and clamps
take out of the gate at each held level; it rises with the gate's level, because the off driver's output
device and the clamps carry more the higher the gate stands above VSSH and S, and it is interpolated at
the gate's level. The drain fixture also gives the current I_ch(V_G, V_OUT) that the channel draws from
OUT through the OUT-side device into the shunt (or, while the gate is still high, feeds into OUT from the
tap). Then

.. math::

   \frac{dQ}{dt} = I_{rel}(t, V_G(Q)), \qquad
   C_L \frac{dV_{OUT}}{dt} = -\frac{V_{OUT}}{R_L} - I_{ch}(V_G(Q), V_{OUT})

from Q = 0 and V_OUT at its on level from the states fixture. The level shifter's delay is inside
I_rel, which stays near zero until the off driver starts. The gate's charge is tabled with OUT held at
its on level, so the small charge that S and OUT move through the gate as they fall is left out.

The tap error is the largest DC tap current of the tap fixture times the 10 kohm board resistor.

The sampled thermal noise of the switch is an estimate. Series resistors into a capacitor leave kT/C on
it, split in proportion to their resistance, so the switch's share is

.. math::

   v_n = \sqrt{\frac{kT}{C}\,\frac{R_{on}}{R_{on} + R_f}}

with C = 5 pF and R_f = 10 kohm. The printed figure comes from ``.noise`` of a resistor equal to the
channel's DC R_on at 2 V in, with the board resistor made silent (``noisy=0``) and the sparse solver
selected, because KLU breaks ``.noise``. The bench stops if that figure is more than 1 % from the
equation. ``.noise`` through the transistors is also run and logged, but never used: the kit gives a
fully-on nfet_g5v0d10v5 negative thermal noise, so it reads nan at the cold and typical corners and a
positive total at the hot ones that cannot be split into the switch's share.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Meaning
   * - t_on_error_pct
     - model and transistors
     - abs(t_on_model - t_on_transistors) / t_on_transistors x 100
   * - t_on_model_ns, t_shift_ns, t_gate_ns
     - model
     - t_on and its two parts
   * - t_on_settled_model_ns
     - model
     - Time to 90 % of OUT's settled level
   * - t_off_error_pct
     - model and transistors
     - abs(t_off_model - t_off_transistors) / t_off_transistors x 100
   * - t_off_model_ns, release_charge_pc
     - model
     - t_off, and the charge taken out of the gate by then
   * - transistor_t_on_ns, transistor_t_off_ns
     - transistors
     - The bench's own turn-on and turn-off run, at the hold code 8
   * - gate_charge_pc, boost_charge_pc
     - model
     - Gate charge that brings OUT to 90 % without the load capacitor, and the boost's charge at t_on
   * - ron_max_ohm, ron_ratio
     - model
     - R_on over 0 to 4 V at the hold code 8
   * - transistor_ron_max_ohm, ron_error_pct
     - transistors (DC)
     - The channel's own R_on, and the model's worst error against it
   * - vgs_hold_v
     - transistors (DC)
     - The driver's V_GS at 2 V in
   * - tap_current_na, tap_error_uv
     - transistors (DC), model
     - The largest DC tap current and its error through 10 kohm
   * - noise_estimate_uv_rms
     - estimate from .noise
     - The switch's sampled thermal noise on 5 pF
   * - final_out_v, settled_out_v, transistor_final_out_v
     - model, transistors
     - OUT 5.9 us after the select, and OUT's settled level

The DC tap current of one channel is tens to hundreds of picoamperes except at ff_hot, where it is
1.8 nA. These are operating points, so they do not show the charge that the edges move, which the
tap bench's transient run includes.

Limits of the model
-------------------

The model takes the level shifter's delay from the boost fixture as it is, so it predicts only the gate
and output part of the turn-on. The boost fixture holds the gate at one level, so the mirror's
compliance over the gate's swing is not in the boost charge. When the boost falls short, the gate's slow
phase is carried by the hold current at that level, which is higher than the real gate gets near its
clamp. In a run of ``signoff sim signoff/trugate_mux.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold``
on a copy of commit e934216 with ``tests/faults/boost_cap_size.patch`` applied, the model gave 766 ns at
ss_cold to the transistors' 377 ns. The turn-off model tables the drain between 2 V and OUT's on level
at those two levels alone, where the channel is still well on; a run at every corner that also held OUT
at 3 and 4 V moved t_off by at most 1.4 %. How the turn-off model came to its form is in the note
"Turn-off model against the transistors".

For comparison, the transition bench (``signoff sim signoff/trugate_mux.toml transition --corner tt`` at
commit e934216) gave t_on 52.3 ns and t_off 73.38 ns for the calibrated whole mux at code 13, against the
model bench's 52.2 ns and 72.9 ns from its own transistor run at code 8.

Records
-------

``make model-records`` runs the model bench at every corner, R_on at 0.02 V steps at every corner, and V_GS
over -20 to 85 C at a held code at the tt, ss and ff processes, and writes ``doc/model_records.rst`` with
``doc/model_records.py``. At 210d139 it took 17 minutes of wall time at two runs at a time; it is not part of ``make check``.
