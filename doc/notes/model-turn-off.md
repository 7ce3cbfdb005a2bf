# Turn-off model against the transistors

Every figure here came from `signoff sim signoff/trugate_mux.toml model` at the corners named. Each run
was on a copy of commit 31baa67 with the version of the turn-off model in question, none of which was
committed before the last. The transistors' t_off (model bench's own run, hold code 8) was 72.89 ns at tt,
75.61 ns at ss_cold, 77.97 ns at ss_hot, 74.77 ns at ff_hot and 71.99 ns at ff_cold in every run.

| Failure | Cause | Fix |
|---|---|---|
| A first model, built on a separate branch, was slow by 15.9 % at tt, 23.1 % at ss_hot and 21.3 % at ff_hot | It let OUT drain through the 1 kohm load alone. At the select's fall the shunt comes on at once and drains S, and the OUT-side device carries OUT into it as the gate falls | The drain fixture holds OUT at a few levels with the shunt on and tables the channel's own current from OUT |
| With a charge axis for each OUT level, taken as the gate's current less its value before the ramp, the model's OUT never fell to 10 % within 2 us at tt | With OUT held low, the gate forced at its on level stands far above S and the clamps take up to 242 uA from it (OUT at 0 V, tt). Taking that as static over the whole ramp gave those levels several pC of charge that the gate never needs | One charge axis, from the ramp at OUT's on level |
| That model was slow by 7.1 % at tt, 7.4 % at ss_cold, 12.1 % at ss_hot, 14.3 % at ff_hot and 5.1 % at ff_cold | Even at OUT's on level the shunt pulls S down, so the forced gate stands above its hold V_GS and its clamps conduct (28 uA at ff_hot). Taken as static over the 25 ns ramp, that added about 0.7 pC at ff_hot | Two ramps at OUT's on level, 20 ns and 40 ns; their difference is the capacitance's alone |
| Then slow by 6.7 % at tt, 12.6 % at ss_hot and 5.2 % at ff_hot | The release fixture held the gate at half the hold V_GS above a grounded S. There the off driver's output device and the clamps take far less than they do with the gate at its on level: 95 ns after the select fell at ss_hot, 1.62 pC against 4.13 pC. The transistors' gate fell about 25 % faster than the model's | The release fixture holds three gates: at the on state, at half the hold V_GS above a grounded S, and halfway between. The model takes the current at its gate's level between them |

With the three held gates and the drain tabled at OUT 0, 1, 2, 3 and 4 V and at OUT's on level, the model
was within 0.25 % (ss_cold) to 2.9 % (ff_hot) of the transistors. The committed drain fixture keeps 0, 1 and
2 V and the on level, which saves two of its seven channels; re-computed from the same runs' tables, the
smaller table moved t_off by 1.1 to 1.4 %. In the committed model's runs at the five corners it was within
0.41 % (ff_cold) to 1.59 % (ff_hot).

The model still leaves out the charge that S and OUT move through the gate as they fall, because the gate's
charge is tabled with OUT held at its on level. A variant with the 1 kohm and 20 pF on OUT in the two
charge ramps moved t_off at ss_hot by 2 % only (from 11.9 % to 9.9 % slow, with the single held gate of the
fourth row), so that charge is small beside the drivers' dependence on the gate's level.
