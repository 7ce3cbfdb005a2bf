Well junction capacitance
=========================

Every isolated p-well of the drawn channel (the switch pair's S, the clamp diodes, the limiters and the
devices at VSSH) sits in a deep n-well at VDDH, a few PMOS sit in n-wells of their own in the substrate,
and both deep n-wells sit in the substrate at GND. No bench simulates these junctions. The kit's well
diodes are left out (see the note "Well diodes of the kit in ngspice"), and Magic's extraction gives each
well only an area capacitance of 120 aF/um2, with no sidewall term, from three rules of the extraction
section of ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``:

- ``defaultoverlap pwell well dnwell dwell 120`` for an isolated p-well to its deep n-well,
- ``defaultareacap nwell well dnwell dwell 120`` for an n-well to the substrate,
- ``defaultareacap dnwell dwell 120`` for a deep n-well to the substrate.

``make well-caps`` estimates each well's junction capacitance from the kit's diode models, adds the part
that the extraction lacks to the extracted channel, and runs the stress bench with it at ss_cold and
ff_cold. The figures below come from that target at commit 4c03e6b, whose circuits, layout and benches
are those of 62d2f09.

Running it
----------

``make well-caps`` runs ``benches/well_caps.py``, which does the following:

1. Reads each isolated well from the lines "well NAME W x H um (kind)" that ``layout/analog_switch.tcl``
   prints into ``build/layout/analog_switch.log``, and each deep n-well from layer 64/18 of
   ``build/layout/analog_switch.gds``.
2. Runs ``signoff sim signoff/trugate_mux.toml stress --corner ss_cold,ff_cold -j 2`` on the bare
   extraction. This gives the reference margins, and each corner's header and netlist.
3. Reads the kit's junction values from the files that each corner's header loads.
4. Adds one capacitor a well at the end of the analog_switch subcircuit of each corner's netlist.
5. Runs ``benches/stress.py`` on each new netlist, two corners at a time, with the header and the
   ngspice start-up file of the signoff run.

The script stops with an error when a well line can't be read, when a well's net has no node or more
than one in the extracted subcircuit, or when a kit value or a Magic rule can't be read. A well's net
is found as the node of that name or a driver's node that ends in it (N1 is ``xon_n1``).

.. list-table::
   :header-rows: 1

   * - Setting
     - Default
     - Use
   * - ``WELL_CAPS_RUNS``
     - ``build/signoff/well_caps``
     - Run folder: ``extracted/`` holds the signoff run, ``wells/CORNER/`` each netlist with the wells and its stress run
   * - ``KLAYOUT_PYTHON``
     - ``$PYTHON_EXE``
     - A Python with KLayout's module, which reads the GDS
   * - ``--bias V``
     - 0
     - Reverse bias at which every junction is evaluated, when you run the script by hand

Kit values
----------

The simulation headers load the kit's combined library, so the values are read from there. The models
are in ``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice``, the corner values of cj
in ``parameters_fet_tt.spice``, ``parameters_fet_ss.spice`` and ``parameters_fet_ff.spice`` of the same
folder (with ``corner_factor`` at 1), and the scale of cjsw, ``sw_func_* = sw_*_cj / nominal``, in
``models_global.spice``. The kit writes cj in F/m2 and cjsw in F/m and scales them to um2 and um,
because its models run at ``scale=1u``.

.. list-table:: Junction values of the kit (cj at tt, ss and ff; cjsw at tt, scaled with cj)
   :header-rows: 1

   * - Junction
     - Model (subcircuit)
     - cj tt / ss / ff (F/m2)
     - cjsw tt (F/m)
     - mj, pb (V)
     - mjsw, php (V)
     - cta, ctp (1/K)
   * - Isolated p-well to deep n-well
     - ``sky130_fd_pr__model__parasitic__diode_pw2dn``
     - 3.824e-4 / 4.631e-4 / 3.015e-4
     - 3.743e-10
     - 0.33982, 0.58758
     - 0.23357, 0.5348
     - 0.0016157, 0.0008
   * - N-well to substrate
     - ``sky130_fd_pr__model__parasitic__diode_pd2nw``
     - 9.0e-5 / 1.02e-4 / 7.76e-5
     - 5.822e-10
     - 0.4509, 0.5348
     - 0.2433, 0.5348
     - 0.00165, 0.0008
   * - Deep n-well to substrate
     - ``sky130_fd_pr__model__parasitic__diode_ps2dn``
     - 7.743e-5 / 9.221e-5 / 6.252e-5
     - 8.1664e-10
     - 0.49, 0.5348
     - 0.20024, 0.5348
     - 0.0016157, 0.0008

The n-well junction's subcircuit is headed "Nwell to isolated Pwell Diode Model" in the file, but it is
the kit's nwdiode model converted, as its comment says, and its values match those of
``sky130_fd_pr__model__parasitic__diode_ps2nw`` in ``libs.tech/ngspice/parasitics`` (9.155e-5 F/m2 and
5.822e-10 F/m at tt).

Each junction is estimated as the diode's depletion capacitance, with the temperature terms of
``tlevc = 1`` and the kit's ``tref`` of 30 C::

   C = cj (1 + cta dT) A / (1 + V / pb(T))^mj + cjsw (1 + ctp dT) P / (1 + V / php(T))^mjsw

Here A and P are the well's drawn area and perimeter, dT is the corner's temperature less 30 C, and V is
the reverse bias. The record is made at zero bias, which gives the largest capacitance, so it is a bound.
An ngspice AC analysis of the kit's own subcircuits at ss_cold gives 92.3 fF (pw2dn, 162.75 um2, 52 um),
206.9 fF (ps2dn, 1000 um2, 130 um) and 30.4 fF (pd2nw, 80.45 um2, 35.92 um) at zero bias, against 91.9,
206.1 and 30.3 fF from the formula, and agrees within 0.2 % at 5 V.

The capacitor added to a well is the estimate less Magic's 120 aF/um2 on the same pair of nodes, so the
well's total equals the estimate. When the extraction already holds more, nothing is added. This
happens at zero bias only for the drivers' deep n-well at ff_cold, whose area term (1031 fF) exceeds its
junction (729 fF). The n-well at GND of the PMOS xon_m33, m35, m41 and m43 has both ends at GND and
needs no capacitor.

Wells and capacitors
--------------------

.. list-table:: Junction and added capacitance at zero bias, by net (fF)
   :header-rows: 1

   * - Net
     - To
     - Wells
     - Area (um2)
     - Perimeter (um)
     - Junction ss_cold
     - Added ss_cold
     - Junction ff_cold
     - Added ff_cold
   * - N1, N2, N3 (hold clamp), each
     - VDDH
     - 1
     - 92.7
     - 53.4
     - 62.7
     - 51.6
     - 40.8
     - 29.7
   * - P1, P2, P3 (tracking clamp), each
     - VDDH
     - 1
     - 54.2
     - 33.8
     - 37.8
     - 31.3
     - 24.6
     - 18.1
   * - F1 to F4 (fast clamp), each
     - VDDH
     - 1
     - 37.5
     - 25.1
     - 26.9
     - 22.4
     - 17.5
     - 13.0
   * - B
     - VDDH
     - 1
     - 67.7
     - 34.2
     - 43.7
     - 35.6
     - 28.5
     - 20.3
   * - DC, DFC (limiters), each
     - VDDH
     - 1
     - 16.8
     - 16.5
     - 14.3
     - 12.3
     - 9.3
     - 7.3
   * - S (switch pair)
     - VDDH
     - 1
     - 162.8
     - 52.0
     - 91.9
     - 72.4
     - 59.8
     - 40.3
   * - VSSH
     - VDDH
     - 12
     - 3058.7
     - 1141.1
     - 1798.5
     - 1431.5
     - 1170.9
     - 803.8
   * - N3, F4, P3, BP (own n-wells)
     - GND
     - 4
     - 132.9
     - 92.2
     - 70.8
     - 54.9
     - 53.9
     - 38.0
   * - VDDH (deep n-wells)
     - GND
     - 2
     - 8822.8
     - 434.0
     - 1153.0
     - 94.3
     - 781.7
     - 24.6

In all, 2051 fF is added at ss_cold and 1137 fF at ff_cold, of which 1526 fF and 828 fF lie between
the supplies.

Stress margins
--------------

The bare extraction gives the margins of the sign-off run. With the wells at zero bias, the row misses
by a further 0.21 V at ss_cold and 0.43 V at ff_cold. A second run of the script at a reverse bias of
4 V on every junction adds 892 fF at ss_cold and 407 fF at ff_cold. It gives nearly the same margin at
ss_cold and a miss 0.23 V beyond the bare extraction at ff_cold, so the junctions worsen the row at
either bias.

.. list-table:: rating_margin_v, at least 0 V (calibrated code 8 at ss_cold, 3 at ff_cold)
   :header-rows: 1

   * - Corner
     - Bare extraction
     - Wells at zero bias
     - Wells at 4 V reverse bias
   * - ss_cold
     - -0.3403 (missed)
     - -0.5542 (missed)
     - -0.5433 (missed)
   * - ff_cold
     - -0.3142 (missed)
     - -0.7466 (missed)
     - -0.5434 (missed)

.. list-table:: Least margins with the wells at zero bias, channel 0 unless named (V)
   :header-rows: 1

   * - Device
     - Rating
     - ss_cold
     - ff_cold
   * - Top hold-clamp diode (T to N1), body N1 over T
     - source junction
     - -0.554
     - -0.545
   * - Bottom hold-clamp diode (N2 to N3)
     - gate to source, 1.98 V
     - not among the eight least (above -0.201)
     - -0.747
   * - Top tracking-clamp diode (T to P1), body P1 over T
     - source junction
     - -0.522
     - -0.264
   * - Limiter, well DFC over DF (channels 1 and 0)
     - source junction
     - -0.339, -0.316
     - -0.304, -0.306
   * - Replica's S over its grounded drains (schematic)
     - drain junction
     - -0.286
     - -0.195

Each well's capacitance to VDDH holds it while G, T and S move on the edges, so the clamp diodes'
wells lag their sources further than on the bare extraction. The top diodes of the hold and tracking
clamps forward-bias at turn-off, as in the note "Junction margins on the extracted channel", and at
ff_cold the hold clamp's string divides unevenly enough for its bottom diode to see more than 1.98 V.
The fix set of that note was tuned without these capacitances, so it must be checked again with them.

The run at zero bias took 770 CPU-seconds (user plus system) for its four stress runs, and the run at
4 V took 796, both at two runs at a time on a machine that others shared.

On the design of c0f09f1
------------------------

``make well-caps`` ran again on the channel as drawn at commit c0f09f1, whose stress bench rates six decks
(the switching deck, EN dropped, a tracking wake and three power-up orders). It found 34 wells and added
1163 fF at ff_cold at zero bias. The bare extraction reproduces the clean-clone sign-off run of c0f09f1.

.. list-table:: rating_margin_v over the six decks, at least 0 V, wells at zero bias
   :header-rows: 1

   * - Corner
     - Bare extraction
     - Wells at zero bias
   * - ss_cold
     - -0.3865 (missed)
     - -0.5546 (missed)
   * - ff_cold
     - -0.3867 (missed)
     - -0.9111 (missed)

With the wells the top diodes of the hold and tracking clamps (N1 and P1 over T) forward-bias further on
the power-up decks (down to -0.465 V with VSSH last), and at ff_cold the hold clamp's lowest diode sees
still more than 1.98 V from gate to source, which sets the -0.911 V. The wells' capacitance makes every
cause of the note "Junction margins on the extracted channel" worse and adds none of its own.
