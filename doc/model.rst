Channel model
=============

The Python package ``model/`` predicts one channel's on-resistance, turn-on time, tap error and sampled
thermal noise from a few block fixtures that it simulates itself at the corner being judged. It is run
as the command bench ``model`` of ``signoff/trugate_mux.toml``, which also runs a short turn-on of the
transistors and prints the model's error against it (row ``model_t_on``, at most 15 % at every
corner). The figures of a run are listed in ``doc/model_records.rst``.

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
   * - transistor_t_on_ns, transistor_t_off_ns
     - transistors
     - The bench's own turn-on run, at the hold code 8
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
ss_cold to the transistors' 377 ns. The turn-off time is not modelled; the bench prints the transistors'
t_off only.

For comparison, the transition bench (``signoff sim signoff/trugate_mux.toml transition --corner tt`` at
commit e934216) gave t_on 52.3 ns and t_off 73.38 ns for the calibrated whole mux at code 13, against the
model bench's 52.2 ns and 72.9 ns from its own transistor run at code 8.

Records
-------

``make model-records`` runs the model bench at every corner, R_on at 0.02 V steps at every corner, and V_GS
over -20 to 85 C at a held code at the tt, ss and ff processes, and writes ``doc/model_records.rst`` with
``doc/model_records.py``. It takes about 10 CPU-minutes and is not part of ``make check``.
