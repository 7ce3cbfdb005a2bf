# Stress bench

The stress bench (`benches/stress.py`, the command bench `stress`) rates every device of the mux against
its gate and drain ratings and every junction against 0.3 V of forward bias. It runs six decks one after
another, each in its own ngspice process, and prints each deck's least margin as its own figure.
`rating_margin_v`, which the row device_ratings reads, is the least of the six. The log lists, for each
deck, the eight devices nearest their ratings with the rating that sets each margin, the events that the
deck was checked for, and the deck's CPU time.

| Deck | Stimulus | Top | Length | Figure |
|---|---|---|---|---|
| `stress.sp` | calibration, then channel 0 switched at 0 and 4 V in, and OUT swung 4 V by channel 1 while channel 0 is off | trugate_two | 82 us | `rating_margin_switching_v` |
| `stress_en_drop.sp` | channel 0 on at 4 V in, then EN falls, which resets the logic, turns channel 0 off and sets the code to 0; tap 1 idle at 0 V | trugate_two | 13 us | `rating_margin_en_drop_v` |
| `stress_wake.sp` | channel 0 on at 4 V in through a tracking wake, then the select edge that turns it off and applies the step, and channel 0 on again at the new code | trugate_one | 540 us | `rating_margin_wake_v` |
| `stress_powerup_vddl_last.sp` | VDDH, VSSH and VREF, then IBIAS, then VDDL | trugate_one | 50 us | `rating_margin_powerup_vddl_last_v` |
| `stress_powerup_vddl_first.sp` | VDDL, then VDDH, VSSH and VREF, then IBIAS | trugate_one | 50 us | `rating_margin_powerup_vddl_first_v` |
| `stress_powerup_vssh_last.sp` | VDDL, VDDH and VREF, then IBIAS, then VSSH | trugate_one | 50 us | `rating_margin_powerup_vssh_last_v` |

Every supply ramps in 10 us, as in the powerup bench. In the power-up decks EN is held low, the clock
runs, and tap 0 is at 4 V from the start.

The EN-drop and wake decks skip the search. They hold TRIM_LOAD high at the release of EN and load the
code that the first deck calibrated, so that the code is set at 3.5 us and channel 0 turns on at 5 us.
At code 0 or 15 they load the code one step inside the range, because a wake there can leave the code
where it is. The wake deck cannot be shorter than the logic's wake interval: the replica wakes 512 clocks
after CAL_DONE, from 515.5 to 533.5 us, and the select edge at 534.5 us applies the step.

## Checks

A deck fails the bench when ngspice reports an error, aborts, falls back to a transient operating point
or stops before the deck's end, and when an event that the deck exists to show is missing:

| Deck | Events required |
|---|---|
| switching | CAL_DONE rises (calibration ended) and the calibrated code is printed |
| EN drop | the loaded code on the DAC at CAL_DONE, channel 0 on, then EN's fall with CH_EN0 and CAL_DONE falling within 50 ns of it, and code 0 at the end |
| wake | the loaded code on the DAC at CAL_DONE, exactly one wake, and exactly one code change after the load, of one step, after the wake ends and within 50 ns of CH_EN0's fall, followed by CH_EN0 rising again |
| power-up | each supply at its corner value at the end, arriving (at 90 % of its value) in the deck's order |

The events are read from the run's own waveforms (`CAL_DONE`, `CH_EN0`, `REP_EN`, `EN`, `DAC0` to
`DAC3` and the supplies), at half of VDDL for the logic signals.

## Run time

The first deck stores its run on a 1 ns grid, as it always has. The other decks keep the simulator's own
time points, because a 1 ns grid over the wake deck's 540 us would take gigabytes. The wake deck's 510 us
with channel 0 settled and the replica asleep still cost about 34 time points at each clock edge, so a
max step of 500 ns there, rather than 50 ns, saves only a tenth of its time. At tt it moved no device's
margin by more than 6 mV, and the 30 least margins by less than 0.2 mV.

CPU time of each deck in seconds (user plus system of its ngspice process), from `signoff sim
signoff/trugate_mux.toml stress` at commit 58c4514, on a shared machine running other simulations:

| Deck | ss_cold | tt | ff_cold |
|---|---|---|---|
| switching | 181.0 | 171.7 | 167.9 |
| EN drop | 31.8 | 24.8 | 33.8 |
| wake | 314.4 | 349.6 | 420.7 |
| power-up, VDDL last | 27.7 | 26.2 | 29.4 |
| power-up, VDDL first | 36.0 | 37.3 | 38.5 |
| power-up, VSSH last | 36.9 | 34.4 | 36.0 |
| whole bench | 628 | 644 | 726 |

## Results

Least margin of each deck in V, with the device that sets it, on the extracted channel, from the same
runs at commit 58c4514. The devices of the channel are named by the extraction's instance and the nodes
of the on-driver that they join.

| Deck | ss_cold | tt | ff_cold |
|---|---|---|---|
| switching | -0.340, top hold-clamp diode, N1 over T (X57) | -0.315, X57 | -0.314, limiter well DFC over DF (X10) |
| EN drop | -0.344, X57 | -0.309, X57 | -0.309, X10 |
| wake | -0.396, DC below VSSH (X91) | -0.350, X57 | -0.398, X91 |
| power-up, VDDL last | -0.391, DD over the GND n-well of its PMOS (X20) | -0.273, drain of MP5 in the replica's level shifter over its n-well | -0.343, tracking clamp's top diode, P1 over T (X140) |
| power-up, VDDL first | -0.388, X20 | -0.245, X20 | -0.296, X20 |
| power-up, VSSH last | -0.532, DFN over the GND n-well of its PMOS (X36) | -0.396, X20 | -0.496, X20 |
| `rating_margin_v` | -0.532 | -0.396 | -0.496 |

The switching deck's figures are those that it gave before the other decks were added. In the wake deck
the worst point at ss_cold is at 534.54 us, the turn-off at the select edge that applies the step (8 to
7), where DC falls 0.70 V below VSSH. At ff_cold the wake deck also takes the lvt diode from N2 to N3
(X30) 0.33 V past its 1.98 V gate rating. In the VSSH-last deck at ss_cold DD and DFN rise 0.82 and 0.83 V
above GND while VDDH ramps with VSSH still at GND.

## Faults met

Three faults of the stress bench itself were met, each of which made its figure describe another circuit.

| Failure | Cause | Fix |
|---|---|---|
| Every corner ran at the typical supplies | The script writes its own deck and did not restate the corner's parameters | The deck restates every .param of the corner's header |
| The extracted channel was never checked | The deck read in the bench's own copy of analog_switch, which replaced the extraction, and the device list followed that copy | The bench's copies of the cells that signoff supplies are dropped from the deck and from the device list |
| Margins of tens of volts on the extracted channel | An extraction names a device's drain and source by position, so the gate-source rating was held against the terminal that acts as the drain | Each pair rating takes as the source the terminal that acts as one at each instant, the lower one of an nfet and the higher one of a pfet |
