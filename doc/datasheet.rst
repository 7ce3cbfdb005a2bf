trugate-mux datasheet
=====================

trugate-mux is a 4:1 bidirectional analog input multiplexer in SKY130 for the cell taps of a battery
monitor. Each channel is a pair of back-to-back nfet_g5v0d10v5 devices whose common source S floats with
the signal, in an isolated p-well over deep n-well. A floating gate driver holds the gate about 3 V above
S, so the on-resistance stays flat over the 0 to 4 V input range while the driver idles at tens of
nanoamperes. A MIM capacitor across each driver's current source (the boost) gives a large gate current
only while the switch turns on or off. At enable, a 4-bit successive-approximation search trims the
drivers' hold current until a replica driver's gate-source voltage equals VREF, and afterwards the logic
tracks the die's temperature by one code step at a time.

Block diagram
-------------

::

   TAP0..3 -[10k board]-+- IN +----------- analog_switch (drawn) -----------+ OUT -+- ADC 5 pF
                        |     |  M1 -+S+- M2   isolated p-well over DNW      |      |
                        |     |      S -- shunt to GND while off (SH)        |   3 more channels
                        |     |      G <-- on_driver  (boost C_on, clamps)   |
                        |     |      G <-- off_driver (boost C_off)          |
                        |     +-----------^--------------^-------------------+
   CH_EN[k] (1.8 V) --> level_shifter -- SH, ON/ON_N, OFF_N/OFF
   IBIAS --> bias_gen --> hold_dac <-- DAC[3:0] -- NHOLD / PHOLD --> every driver and the replica
   VREF -------------> comparator <-- GREP <-- replica (the channel's leaves, IN = OUT = GND)
   CLK, EN, SEL[1:0], TRIM_LOAD, TRIM[3:0] --> trugate_ctrl --> CH_EN[3:0], DAC[3:0], REP_EN, CMP_EN

The drawn channel core is shown below (Magic, ``layout/analog_switch.tcl``; 15338 um2, the sign-off's area
figure from ``signoff run signoff/analog_switch.toml --only drc,lvs,pex`` at commit 6aaf09d).

.. image:: analog_switch_layout.png
   :width: 480

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Notes
   * - TAP0..TAP3
     - in/out
     - 0 to 4 V
     - each behind a 10 kohm board resistor, with no capacitor on the pin
   * - OUT
     - in/out
     - 0 to 4 V
     - drives the ADC's 5 pF sampling capacitor
   * - VREF
     - in
     - 3.0 V
     - target V_GS of the replica, gate load only
   * - IBIAS
     - in
     - 1.0 uA
     - sunk into an NMOS diode to GND
   * - CLK
     - in
     - 1.8 V, 1 MHz
     - logic clock
   * - EN
     - in
     - 1.8 V
     - low resets the logic and turns every channel off; raise it at least 525 us after the supplies and
       IBIAS are within range (see Operation)
   * - SEL[1:0]
     - in
     - 1.8 V
     - registered at each rising clock edge, stable 100 ns before it
   * - TRIM_LOAD, TRIM[3:0]
     - in
     - 1.8 V
     - with TRIM_LOAD high at the release of EN, the search is skipped and tracking starts from TRIM
   * - VDDH_CH0..3
     - supply
     - 8.0 +/- 0.3 V
     - each channel's high supply
   * - VDDH
     - supply
     - 8.0 +/- 0.3 V
     - shared blocks
   * - VSSH
     - supply
     - -1.5 +/- 0.1 V
     - the drivers' low supply
   * - VDDL
     - supply
     - 1.62 to 1.98 V
     - logic, level shifters, bias mirrors
   * - GND
     - ground
     - 0 V
     - substrate

Operation
---------

With EN low every channel is off, its S is shunted to GND, and the replica and the comparator are
powered down. Two clocks after EN passes its synchronizer the replica and the comparator are enabled.
Four clocks later the logic decides one DAC bit every 14 clocks, MSB first, and keeps a bit while the
replica's gate stays below VREF. Calibration ends at clock 62 after EN rises.

Raise EN only once the supplies and IBIAS have been within range for at least 525 us. A search started
earlier, while the bias and hold lines still charge, lands on a wrong code, which tracking then corrects by
one step per wake at select edges. The wait comes from ``make enable-wait`` at commit 4ebaddf, which runs
the bench ``enable_wait`` at ss_cold with every supply, VREF and IBIAS ramped together from zero in 1 us and
taps behind 10 kohm: the search landed on code 8 with EN 525 us after the ramp and on 12 after 500 us,
against 8 from settled supplies. The same deck at commit 9b78d20 landed on 15 after 100 and 200 us, 14
after 300 us, 12 after 400 us, and 8 after 550, 575, 600, 700 and 800 us. ss_cold is where the hold
line NHOLD settles slowest: when EN rose 400 us after the ramp, in runs of that deck at each corner,
NHOLD was 105 mV short of its settled level at ss_cold, 21 mV at ss_hot and 8 mV at tt, and at the fast
corners it had stayed within 10 mV of its level at 400 us from 170 us on.

After calibration SEL is registered at each rising clock edge. A select of another channel turns every
channel off at that edge and turns the new one on at the next falling edge, so there is half a clock of
break-before-make. The new channel's S stays on its shunt until a small device beside the pair senses
that the pair conducts, so S never floats while its gate rises. The sense can set only once the shunt has
pulled S near GND, which the pin's 10 kohm resistor allows. A pin driven from a low impedance, or with a
capacitor on it, holds S near the pin's voltage, so the shunt stays on and draws current from the pin for
as long as the channel is on, and a capacitor on the pin is discharged toward GND at every select. Settling
is counted from the sampling edge.

Every 512 clocks after the search the replica and the comparator wake for 18 clocks (a search bit's
warm-up and slot), and the code is set to move one step toward VREF. The step is held until the next
select of another channel and applied at its sampling edge, while every channel is off, so a channel that
stays selected keeps its gate drive. The code settles into a one-step cycle around VREF. The first wake
comes 574 clocks after EN rises. With TRIM_LOAD high when EN rises, the search is skipped, the code starts
at TRIM[3:0] two clocks later, and tracking runs from there. The record "Tracking from the other
temperature end" shows tracking on transistors at ss_hot and ss_cold, started from the code found at the
other end: the settled V_GS stays at 2.765 V or more, and the peak at 3.808 V or less.

::

   CLK       _|-|_|-|_|-|_ .. _|-|_|-|_|-|_ .... _|-|_|-|_ .... _|-|_|-|_|-|_
   EN        __|---------- .. -------------- .... --------- .... -------------
   REP_EN    ______|------ .. ----|_________ .... _|------|_ .... _____________
   DAC       0000  |1000| trial bits | code  .... code      .... | code +/- 1
   CAL_DONE  _______________________|------ .... --------- .... -------------
   SEL       =============================== .... ========= .... ==X==========
   CH_EN[k]  _______________________|__|--- .... --------- .... --|_|--------
             search, clocks 2 to 62          wake, 18 of     select edge
                                             every 512       applies the step

Characteristics
---------------

The table gives every row of the specification with its limit, and the least, typical and greatest value
over the five corners (tt at 27 C, ss_cold and ff_cold at -20 C, ss_hot and ff_hot at 85 C, each with
its supplies and passives) and, for the two mismatch rows, over 20 seeds at tt. Every transistor row is
simulated with the four channels' cores from the extraction of the drawn layout (capacitance only), and
with the replica, level shifters, bias, DAC and comparator from their schematics. The logic rows come
from the logic's Icarus bench and its OpenROAD flow. The run is named in the table's first line.

.. include:: datasheet_rows.rst

The figures of t_on and t_off are the delays from CH_EN at 0.8 V to OUT at 90 % and at 10 %, with 4 V from
50 ohm at the pin, so they bound the 10 to 90 % edges from above. With the pin driven so, the shunt stays on
through the whole on-time at ss_cold and ss_hot (see the tap pin's source in Operation).

The figure of start_up holds for VDDH and VSSH ramped in 10 us, IBIAS at 60 us and VDDL at 100 us, and for
VDDL first. With every supply ramped together in 1 us the highest V_GS is above this limit.

The switch's sampled thermal noise on the 5 pF capacitor is an estimate from ``.noise`` of a resistor
equal to the channel's DC on-resistance at 2 V in, behind the silent 10 kohm board resistor: 1.95 uV rms
at ff_cold to 3.04 uV rms at ss_hot (2.46 uV rms at tt), from the model bench of the same run.
``.noise`` through the switch transistors themselves reads nan at tt and the cold corners with this kit,
so it is not used. ngspice's devices are silent in transient, so no transient figure carries noise.

The row ``device_ratings`` is missed and stays on the pending list with three recorded attempts (see the
note "Junction margins on the extracted channel").

Curves
------

The curves come from the same sign-off run, and the table's generator draws them from its run folders.

On-resistance against the input, 100 uA forced while the input ramps 0 to 4 V over 40 us:

.. image:: img/ron.png
   :width: 540

Turn-on and turn-off of OUT with 4 V in, 1 kohm and 20 pF load, from CH_EN crossing 0.8 V:

.. image:: img/edges.png
   :width: 600

V_GS of channel 0 after its selects with 0, 4 and 2 V in (vgs bench):

.. image:: img/vgs.png
   :width: 540

Replica V_GS at each DAC code, from the record "Code sweep", with VREF dotted:

.. image:: img/code_sweep.png
   :width: 540

What was not simulated
----------------------

The comparator runs open loop and no block is self-biased, so there is no loop to show stable and no
start-up to show beyond the power-up bench (row start_up). The well diodes of the isolated p-wells are
not simulated, because the kit's models fail in this ngspice (see the note on well diode models), and
their forward bias is checked from node voltages instead. Wire resistance is not extracted. The
crossings that the corners leave out are recorded outside CI in the record "Crossings".
