# trugate-mux

trugate-mux is a 4:1 bidirectional analog input multiplexer in SKY130 for the cell-tap and sense inputs
of a battery monitor. Each channel is a pair of back-to-back nfet_g5v0d10v5 devices with a floating
common source S. A floating gate driver holds the gate about 3.0 V above S, so the on-resistance stays
flat over the 0 to 4 V input range, while the drivers idle at tens of nanoamperes. A MIM capacitor across
each driver's current source (the boost) gives a large gate current only while the switch turns on or
off. At enable, a 4-bit successive-approximation loop trims the drivers' hold current until a replica
driver's gate-source voltage equals VREF, and the code then tracks VREF one step at a time.

```
 TAP0..3 ─[10k board]─┬─ IN ┌────────────── analog_switch ──────────────┐ OUT ─┬─ ADC 5 pF
                      │     │  M1 ─┐S├─ M2   isolated p-well over DNW     │      │
                      │     │      S ── shunt to GND while off (SH)       │   3 more channels
                      │     │      G ◄── on_driver  (boost C_on, clamps)  │
                      │     │      G ◄── off_driver (boost C_off)         │
                      │     └────────────▲─────────────▲─────────────────┘
 CH_EN[k] (1.8 V) ──► level_shifter ── SH, ON/ON_N (VSSH..VDDL), OFF_N/OFF (VDDH..VDDH-3.5 V)
                        ▲ SNS: the pair's own V_GS sense, which lets SH fall once the pair conducts with S near GND
 IBIAS ─► bias_gen ─► hold_dac ◄─ DAC[3:0] ── NHOLD / PHOLD ─► every driver and the replica
 VREF ──────────────► comparator ◄── GREP ◄── replica (the channel's leaves at full size, IN = OUT = GND)
 CLK, EN, SEL[1:0], TRIM ─► trugate_ctrl (SystemVerilog) ─► CH_EN[3:0], DAC[3:0], REP_EN, CMP_EN ◄─ CMP_OUT
```

## Results

The figures below come from one run of `signoff run signoff/trugate_mux.toml` at commit c0f09f1 (a clean
clone's `bash .ci/run` at that commit, beside the shared documents, with an empty HOME and nothing else
running), at the five corners tt (27 C), ss_cold and ff_cold (-20 C), ss_hot and ff_hot (85 C), each with its
own supplies and passives, and over 20 mismatch seeds at tt for the two mismatch rows. Every channel in
these benches is the extraction of the drawn analog_switch (capacitance only), inside the whole mux or its
one- and two-channel tops. The replica, the level shifters, the bias, the DAC and the comparator have no
layout and are simulated from their schematics, so signoff reports each transistor row as "schematic" in
the column "Netlist". "At tt" is the typical figure and "Worst" the worst over every corner of the row. The
logic rows come from the logic's Icarus bench and its OpenROAD flow, which no transistor corner bears on.
The table is printed by `python3 doc/results_table.py` from the run's `spec/values.csv`. That run took
251.3 CPU-minutes (user plus system), against a budget of 200, so the budget is missed and stands on the
pending list.

| Row | Limit | At tt | Worst, where | Status | Netlist |
|---|---|---|---|---|---|
| function_tt | ≥ 4 channels | 4 | 4, tt | met | schematic |
| function | ≥ 4 channels | 4 | 4, tt | met | schematic |
| settle | ≤ 1 mV | 0.07079 | 0.9078, ff_hot | met | schematic |
| break_before_make | ≥ 10 ns | 488.7 | 461.4, ss_hot | met | schematic |
| static_current | ≤ 0.5 uA | 0.315 | 0.315, tt | met | schematic |
| ron_max | ≤ 200 ohm | 75.51 | 94.57, ss_hot | met | schematic |
| ron_flatness | ≤ 1.1 | 1.031 | 1.039, ff_cold | met | schematic |
| t_on | ≤ 250 ns | 52.33 | 63.37, ss_hot | met | schematic |
| t_off | ≤ 250 ns | 75.96 | 84, ss_hot | met | schematic |
| vgs_settled | ≥ 2.6 V | 2.96 | 2.937, ff_hot | met | schematic |
| vgs_peak | ≤ 5 V | 4.1 | 4.591, ff_cold | met | schematic |
| vgs_settled_mismatch | ≥ 2.6 V | none | 2.839, tt sample 15 | met | schematic |
| vgs_peak_mismatch | ≤ 5 V | none | 4.131, tt sample 4 | met | schematic |
| tap_current | ≤ 5 nA | 1.377 | 3.418, ss_cold | met | schematic |
| device_ratings | ≥ 0 V | -0.3368 | -0.3867, ff_cold | missed | schematic |
| start_up | ≤ 0.3 V | 0.2168 | 0.2415, ss_hot | met | schematic |
| off_isolation | ≤ -70 dB | -94.81 | -93.26, ss_cold | met (stretch) | schematic |
| ron_stretch | ≤ 120 ohm | 75.51 | 94.57, ss_hot | met (stretch) | schematic |
| model_t_on | ≤ 15 % | none | none | not measured | none |
| logic_bench | ≤ 0 | 0 | 0, tt | met | configured |
| logic_reset | ≤ 0 | 0 | 0, tt | met | configured |
| calibration_clocks | ≤ 64 clocks | 62 | 62, tt | met | configured |
| flow_violations | ≤ 0 | 0 | 0, tt | met | configured |
| flow_setup_slack | ≥ 0 ns | 96.11 | 96.11, tt | met | configured |
| flow_hold_slack | ≥ 0 ns | 0.1083 | 0.1083, tt | met | configured |
| replica_reenable_peak | ≤ 5 V | 3.539 | 4.426, ff_hot | met | schematic |
| model_t_on_settled | ≤ 250 ns | none | none | not measured | none |
| model_t_off | ≤ 15 % | none | none | not measured | none |

The figures of t_on and t_off are the delays from CH_EN at 0.8 V to OUT at 90 % and at 10 %, with 4 V from
50 ohm at the pin, so they bound the 10 to 90 % edges from above. With the pin driven so, the shunt stays on
through the whole on-time at ss_cold and ss_hot (see the tap pin's source in Operation).

The figure of start_up holds for VDDH and VSSH ramped in 10 us, IBIAS at 60 us and VDDL at 100 us, and for
VDDL first. With every supply ramped together in 1 us the highest V_GS is above this limit.

That run ended in `SIGNOFF FAIL trugate_mux`. Besides `device_ratings`, which stands open, the model bench
stopped at four corners: its DC fixtures left the level shifter's new sense latch to the operating point,
which could resolve it with S still on its shunt, so the pair's fit failed, and the planted fault on the
boost capacitor could not be judged. The fixtures now start those analyses from the latch's state, and
`signoff sim signoff/trugate_mux.toml model` at the five corners, on the circuits of c0f09f1 with the mended
fixtures, gave model_t_on 0.98 to 5.93 %, model_t_on_settled 48.7 to 61.4 ns and model_t_off 0.25 to 2.16 %,
all met, and with the planted C_on fault applied to a copy the same bench put model_t_on_settled at
819 ns at ss_cold, so the fault is caught. The same run's transistor on-resistance from the ron fixture reads 497 to 998 ohm against 55 to 95
ohm from the transient benches, so that fixture's DC sweep still loses the latch and stands on the pending
list.

`device_ratings` is missed on the extracted channel by up to 0.387 V beyond the 0.3 V of forward bias that
the stress bench allows. The stress bench now rates six decks: the switching deck, EN dropped with a channel
on, a tracking wake whose step lands at a select edge, and power-up with VDDL last, VDDL first and VSSH last
with a tap at 4 V. The causes left are the top hold-clamp diode's body at turn-off (T still follows G), and
nodes of the detectors and the level shifter while a supply is absent at power-up. Three attempts on the
reviewed design are recorded in the note "Junction margins on the extracted channel". The best figure,
-0.061 V over the switching deck, came from a one-way connection from G to the clamp strings, which missed
ron_flatness at ss_cold and is described in the note "One-way connection of the clamp strings (tried, not
kept)". V_GS 2 us after a turn-on with 4 V in and OUT at 0 V is 533 to 720 mV below its settled value,
against an aim of 100 mV, and stands on the pending list too. `doc/datasheet.rst` gives every row with its
source and the datasheet's curves.

The drawn channel core has its own configuration, `signoff/analog_switch.toml`, which in the same run passed
DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction, its area row (15338 um2 against
22500 um2) and its bench row (on-resistance at the hold code 8, 94.0 ohm worst against 200 ohm), and caught
its planted layout fault: `SIGNOFF PASS analog_switch`.

![analog_switch layout](doc/analog_switch_layout.png)

The code sweep of `doc/code_sweep.rst` (commit 8705c65) gives
the calibrated code at each corner and the drift of V_GS at a held code, and `doc/crossings.rst` gives every
row at the crossings of the corners' ranges from a run at commit 0b5549a. `doc/mismatch_corners.rst` and
`doc/well_capacitance.rst` record the mismatch rows at ff_hot and ff_cold and the stress bench with the
isolated wells' junction capacitance, each with the commit it ran at. The open items are listed in
`signoff/pending`, which every sign-off run prints.

`signoff run --release` was not run on this design: one full run takes about 75 minutes here, and with
`device_ratings` open its verdict can only be a fail. The last release run, at commit 9035df1, ended in
`SIGNOFF FAIL trugate_mux` on device_ratings alone.

## Use

You need the sign-off command `signoff`, installed on the design machine. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.
The build also uses ngspice 45 with XSPICE, xschem, Icarus Verilog, Yosys and OpenROAD-flow-scripts
(for the logic's flow), and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make mux` | Builds the netlists and the logic's image, then runs the whole mux at the typical corner and prints its figures |
| `make check` | Runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make code-sweep` | Replica V_GS at every DAC code at every corner, with the calibrated code of each corner |
| `make layout` | Draws analog_switch with `layout/analog_switch.tcl` in Magic and writes `build/layout/analog_switch.gds` |
| `make crossings` | Runs the rows at the crossings that the corners leave out and writes `doc/crossings.rst` (about 5 CPU-hours, not part of CI) |
| `make model-records` | Runs the Python model at every corner, R_on at fine input steps and V_GS over temperature at a held code, and writes `doc/model_records.rst` (17 minutes of wall time at two runs at a time at 210d139, not part of CI) |
| `make logic`, `make flow` | The logic's self-checking bench, and the logic through the stock OpenROAD flow on sky130hd |
| `make datasheet` | Writes the datasheet's table and plots from the last sign-off run in `build/signoff/trugate_mux` |
| `make tracking` | Channel 0 at ss_hot and ss_cold, started from the code found at the other corner, over eight wakes (about 4.6 ms each, not part of CI) |
| `make well-caps` | Adds each isolated well's junction capacitance, from the kit's diode models, to the extracted channel and runs the stress bench at ss_cold and ff_cold (`doc/well_capacitance.rst`, not part of CI; set `KLAYOUT_PYTHON` to a Python with the klayout module) |
| `make mismatch-corners` | The vgs bench over 20 mismatch seeds at ff_hot and ff_cold, and `doc/mismatch_corners.rst` from it (about 60 CPU-minutes, not part of CI) |
| `make enable-wait` | The bench `enable_wait` at ss_cold: the search's code from settled supplies, and with EN 500 and 525 us after every supply and IBIAS ramp together from zero (about 50 minutes at `make -j 2 enable-wait`, which runs both parts side by side; not part of CI) |
| `make couplings` | Prints the coupling of the drawn channel's swinging nodes to G, S, B and BP from the last sign-off run's extraction |

`make` alone builds the leaf netlists from `xschem/`, compiles the logic for co-simulation and installs
the pinned Python packages in `build/venv`.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| TAP0..TAP3 | in/out | 0 to 4 V | each behind a 10 kohm board resistor, with no capacitor on the pin |
| OUT | in/out | 0 to 4 V | drives the ADC's 5 pF sampling capacitor |
| VREF | in | 3.0 V | target V_GS, gate load only |
| IBIAS | in | 1.0 uA | sunk into an NMOS diode to GND |
| CLK | in | 1.8 V, 1 MHz | logic clock |
| EN, SEL[1:0] | in | 1.8 V | EN low resets the logic and turns every channel off, and rises at least 525 us after the supplies and IBIAS are within range (see Operation); SEL is sampled at each rising clock edge and must be stable 100 ns before it |
| TRIM_LOAD, TRIM[3:0] | in | 1.8 V | a code to start from in place of the search, read two clocks after EN rises; tied to GND in every sign-off bench but the stress bench's EN-drop and wake decks |
| VDDH_CH0..3 | supply | 8.0 +/- 0.3 V | each channel's high supply, kept apart so that its current can be measured |
| VDDH | supply | 8.0 +/- 0.3 V | shared blocks |
| VSSH | supply | -1.5 +/- 0.1 V | devices at VSSH sit in one isolated p-well |
| VDDL | supply | 1.62 to 1.98 V | logic, the level shifters and the bias mirrors |
| GND | ground | 0 V | substrate |

## Operation

With EN low every channel is off, its S is shunted to GND and the replica and comparator are powered
down. Two clocks after EN passes its synchronizer, the replica and the comparator are enabled; four clocks
later the logic decides one DAC bit every 14 clocks, MSB first, and keeps a bit when the replica's gate is
below VREF. Calibration ends at clock 62 after EN rises.

Raise EN only once the supplies and IBIAS have been within range for at least 525 us. A search started
earlier, while the bias and hold lines still charge, lands on a wrong code, which tracking then corrects by
one step per wake at select edges. The wait comes from `make enable-wait` at commit 4ebaddf, which runs
the bench `enable_wait` at ss_cold with every supply, VREF and IBIAS ramped together from zero in 1 us and
taps behind 10 kohm: the search landed on code 8 with EN 525 us after the ramp and on 12 after 500 us,
against 8 from settled supplies. The same deck at commit 9b78d20 landed on 15 after 100 and 200 us, 14
after 300 us, 12 after 400 us, and 8 after 550, 575, 600, 700 and 800 us. ss_cold is where the hold
line NHOLD settles slowest: when EN rose 400 us after the ramp, in runs of that deck at each corner,
NHOLD was 105 mV short of its settled level at ss_cold, 21 mV at ss_hot and 8 mV at tt, and at the fast
corners it had stayed within 10 mV of its level at 400 us from 170 us on.

The code then follows the die's temperature. Every 512 clocks the replica and the comparator wake for 18
clocks (a search bit's warm-up and slot), and the code is set to move one step toward VREF. The step is
held until the next select of another channel and applied at its sampling edge, while every channel is
off, so a channel that is on never sees its hold code move. The code settles into a one-step cycle around
VREF. The first wake comes 574 clocks after EN. You can still recalibrate by cycling EN.

With TRIM_LOAD high when EN rises, the search is skipped: the code starts at TRIM[3:0] at clock 2 and
tracking runs from there. Hold TRIM_LOAD and TRIM steady from before EN rises until two clocks after.

After calibration SEL is sampled at each rising clock edge into a register, and the channel enables are
decoded from that register. A select of another channel turns every channel off at that edge and turns
the new one on at the next falling edge, so there is half a clock of break-before-make. The new channel's S
stays on its shunt until a small device beside the pair senses that the pair conducts, so S never floats
while its gate rises. The sense can set only once the shunt has pulled S near GND, which the pin's 10 kohm
resistor allows. A pin driven from a low impedance, or with a capacitor on it, holds S near the pin's
voltage, so the shunt stays on and draws current from the pin for as long as the channel is on, and a
capacitor on the pin is discharged toward GND at every select. Settling is counted from the sampling edge.
The logic's ports, timing and testbench are described in `doc/notes/logic.md`.

## Design files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells and their symbols: switch_core, on_driver, off_driver, level_shifter, bias_gen, hold_dac, comparator |
| `spice/` | The levels above: analog_switch, channel, replica, trugate_mux, the one- and two-channel tops of the channel benches, and the logic's co-simulation wrapper |
| `layout/` | The Magic Tcl script that draws analog_switch, and the script of its picture |
| `rtl/` | trugate_ctrl, the calibration and select logic |
| `tb/`, `flow/` | The logic's self-checking bench and its OpenROAD flow |
| `benches/` | ngspice decks of the specification's rows and their measurement scripts |
| `signoff/` | The sign-off configuration, its copy of the locked limits, and the pending list |
| `model/` | The Python channel model and its command benches `model` and `model_sweep` (see `doc/model.rst`) |
| `tests/` | Tests of the measurement scripts and the model, with their inputs in `tests/cases/`, and the planted faults |
| `doc/` | The datasheet and its generator, the tracking runs, design review, code sweep, crossings, the layout's picture, the generator of the results table, and a note for each design failure met on the way |
