# trugate-mux

trugate-mux is a 4:1 bidirectional analog input multiplexer in SKY130 for the cell-tap and sense inputs
of a battery monitor. Each channel is a pair of back-to-back nfet_g5v0d10v5 devices with a floating
common source S. A floating gate driver holds the gate about 3.0 V above S, so the on-resistance stays
flat over the 0 to 4 V input range, while the drivers idle at tens of nanoamperes. A MIM capacitor across
each driver's current source (the boost) gives a large gate current only while the switch turns on or
off. At enable, a 4-bit successive-approximation loop trims the drivers' hold current until a replica
driver's gate-source voltage equals VREF.

```
 TAP0..3 ─[10k board]─┬─ IN ┌────────────── analog_switch ──────────────┐ OUT ─┬─ ADC 5 pF
                      │     │  M1 ─┐S├─ M2   isolated p-well over DNW     │      │
                      │     │      S ── shunt to GND while off (SH)       │   3 more channels
                      │     │      G ◄── on_driver  (boost C_on, clamps)  │
                      │     │      G ◄── off_driver (boost C_off)         │
                      │     └────────────▲─────────────▲─────────────────┘
 CH_EN[k] (1.8 V) ──► level_shifter ── SH, ON/ON_N (VSSH..VDDL), OFF_N/OFF (VDDH..VDDH-3.5 V)
 IBIAS ─► bias_gen ─► hold_dac ◄─ DAC[3:0] ── NHOLD / PHOLD ─► every driver and the replica
 VREF ──────────────► comparator ◄── GREP ◄── replica (the channel's leaves at 1/8, S = IN = OUT = GND)
 CLK, EN, SEL[1:0] ─► trugate_ctrl (SystemVerilog) ─► CH_EN[3:0], DAC[3:0], REP_EN, CMP_EN ◄─ CMP_OUT
```

## Results

The figures below come from one run of `signoff run signoff/trugate_mux.toml` at commit 9fddf20, on
the transistor schematic at the corners tt (27 C), ss_cold (-20 C), ss_hot (85 C) and ff_hot (85 C),
with the supplies of each corner, and over 20 mismatch seeds at tt for the two mismatch rows. "At tt"
is the typical figure and "Worst" the worst over every corner of the row. The logic rows come from the
logic's Icarus bench and its OpenROAD flow, which no transistor corner bears on.

| Row | Limit | At tt | Worst, where | Status | Source |
|---|---|---|---|---|---|
| function_tt | ≥ 4 channels | 4 | 4, tt | met | schematic |
| function | ≥ 4 channels | 4 | 4, tt | met | schematic |
| settle | ≤ 1 mV | 0.8709 | 0.8709, tt | met | schematic |
| break_before_make | ≥ 10 ns | 515.2 | 515.2, tt | met | schematic |
| static_current | ≤ 0.5 uA | 0.3146 | 0.3146, tt | met | schematic |
| ron_max | ≤ 200 ohm | 76.74 | 96.59, ss_hot | met | schematic |
| ron_flatness | ≤ 1.1 | 1.08 | 1.088, ss_hot | met | schematic |
| t_on | ≤ 250 ns | 48.52 | 55.84, ss_cold | met | schematic |
| t_off | ≤ 250 ns | 66.53 | 69.6, ff_hot | met | schematic |
| vgs_settled | ≥ 2.6 V | 2.967 | 2.849, ff_hot | met | schematic |
| vgs_peak | ≤ 5 V | 3.965 | 4.519, ff_hot | met | schematic |
| vgs_settled_mismatch | ≥ 2.6 V | 2.876 to 3.093 (20 seeds) | 2.876, tt sample 19 | met | schematic |
| vgs_peak_mismatch | ≤ 5 V | 3.928 to 4.003 (20 seeds) | 4.003, tt sample 2 | met | schematic |
| tap_current | ≤ 5 nA | 0.08073 | 0.7297, ff_hot | met | schematic |
| device_ratings | ≥ 0 V | -0.6998 | -0.7608, ss_cold | missed | schematic |
| start_up | ≤ 0.3 V | 0.6891 | 0.772, ss_cold | missed | schematic |
| off_isolation | ≤ -70 dB | -119.7 | -114.7, ss_cold | met (stretch) | schematic |
| ron_stretch | ≤ 120 ohm | 76.74 | 96.59, ss_hot | met (stretch) | schematic |
| model_t_on | ≤ 15 % | none | none | not built (pending) | none |
| logic_bench | ≤ 0 | 0 | 0, tt | met | logic bench |
| logic_reset | ≤ 0 | 0 | 0, tt | met | logic bench |
| calibration_clocks | ≤ 64 clocks | 62 | 62, tt | met | logic bench |
| flow_violations | ≤ 0 | 0 | 0, tt | met | OpenROAD flow |
| flow_setup_slack | ≥ 0 ns | 97.03 | 97.03, tt | met | OpenROAD flow |
| flow_hold_slack | ≥ 0 ns | 0.1108 | 0.1108, tt | met | OpenROAD flow |
| replica_reenable_peak | ≤ 5 V | 3.252 | 3.688, ff_hot | met | schematic |

Two rows are missed and stand on the pending list with their cause:

- `device_ratings`: at turn-off the tail of the off boost pulls G down after the switch has opened,
  and the gate-source capacitor drags the floating S with it, to about 1 V below GND at ss_cold before the
  shunt takes over. That forward-biases the shunt's drain junction and, through the clamp parked at S,
  the hold clamp follower's n-well. Every other device keeps its rating.
- `start_up`: the four channels stay at or below 0.15 V at every corner while the supplies ramp. The
  figure is the replica's gate, which the VDDH ramp lifts by 0.55 to 0.77 V through its off follower's
  well before IBIAS gives the drivers their hold current, because the replica's gate capacitance is one
  eighth of a channel's. The replica's switch joins GND to GND.

The own row `replica_reenable_peak` holds the replica's gate over a calibration, 500 us with REP_EN low
and a second enable. The code sweep of `doc/code_sweep.rst` gives the calibrated code at each corner and
the drift of V_GS at a held code.

Every figure comes from the transistor schematic with estimated wire loads, simulated in ngspice with
the logic co-simulated in Icarus. None comes from an extracted layout yet, because the channel has not
been drawn, and none from the Python model, which is not built yet. The open items are listed in
`signoff/pending`, which every sign-off run prints.

## Use

You need the sign-off command `signoff`, installed on the design machine. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.
The build also uses ngspice 45 with XSPICE, xschem, Icarus Verilog, Yosys and OpenROAD-flow-scripts
(for the logic's flow), and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make mux` | Builds the netlists and the logic's image, then runs the whole mux at the typical corner and prints its figures |
| `make check` | Runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make code-sweep` | Replica V_GS at every DAC code at tt, ss_cold, ss_hot and ff_hot, with the calibrated code of each corner |
| `make logic`, `make flow` | The logic's self-checking bench, and the logic through the stock OpenROAD flow on sky130hd |

`make` alone builds the leaf netlists from `xschem/`, compiles the logic for co-simulation and installs
the pinned Python packages in `build/venv`.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| TAP0..TAP3 | in/out | 0 to 4 V | each behind a 10 kohm board resistor |
| OUT | in/out | 0 to 4 V | drives the ADC's 5 pF sampling capacitor |
| VREF | in | 3.0 V | target V_GS, gate load only |
| IBIAS | in | 1.0 uA | sunk into an NMOS diode to GND |
| CLK | in | 1.8 V, 1 MHz | logic clock |
| EN, SEL[1:0] | in | 1.8 V | EN low resets the logic and turns every channel off; SEL is sampled at each rising clock edge and must be stable 100 ns before it |
| VDDH_CH0..3 | supply | 8.0 +/- 0.3 V | each channel's high supply, kept apart so that its current can be measured |
| VDDH | supply | 8.0 +/- 0.3 V | shared blocks |
| VSSH | supply | -1.5 +/- 0.1 V | devices at VSSH sit in one isolated p-well |
| VDDL | supply | 1.62 to 1.98 V | logic, the level shifters and the bias mirrors |
| GND | ground | 0 V | substrate |

## Operation

With EN low every channel is off, its S is shunted to GND and the replica and comparator are powered
down. Two clocks after EN passes its synchronizer, the replica and the comparator are enabled; four clocks
later the logic decides one DAC bit every 14 clocks, MSB first, and keeps a bit when the replica's gate is
below VREF. Calibration ends at clock 62 after EN rises. The code is then held until EN falls, so you
recalibrate by cycling EN, for example after a large change of temperature (see `doc/code_sweep.rst` for
the drift at a held code).

After calibration SEL is sampled at each rising clock edge. A select of another channel turns every
channel off at that edge and turns the new one on at the next falling edge, so there is half a clock of
break-before-make. Settling is counted from the sampling edge.

## Design files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells and their symbols: switch_core, on_driver, off_driver, level_shifter, bias_gen, hold_dac, comparator |
| `spice/` | The levels above: analog_switch (with estimated wire loads), channel, replica, trugate_mux, and the logic's co-simulation wrapper |
| `rtl/` | trugate_ctrl, the calibration and select logic |
| `tb/`, `flow/` | The logic's self-checking bench and its OpenROAD flow |
| `benches/` | ngspice decks of the specification's rows and their measurement scripts |
| `signoff/` | The sign-off configuration, its copy of the locked limits, and the pending list |
| `tests/` | Tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | Design review, code sweep, and a note for each design failure met on the way |
