# Turn-on model against the transistors

The model's first turn-on took its gate charge from a slow ramp of the forced gate (1 us, with the 20 pF
load in place) and its boost from a fixture whose gate was held halfway between its off and on levels.
Three failures came out of it, in `signoff sim signoff/trugate_mux.toml model` runs of that first version,
which was not committed.

| Failure | Cause | Fix |
|---|---|---|
| The model was 15.3 % slow at ss_hot (71.4 ns against 61.9 ns), and slow at every corner | In a 1 us ramp the clamp strings' long diodes and wells follow the gate and add about 1 pC of charge near V_GS 1.5 V, which they have no time to take in a 20 ns turn-on | The ramp runs in 20 ns, about as fast as the boost, and without the 20 pF, which the model's output equation adds back |
| The 1 us ramp cost 57 s of CPU at ss_hot | Its DC sweep of the forced gate went through gmin stepping at every point | The fast ramp needs no sweep: the static current is taken just before it starts |
| With the boost capacitor fault the model's gate never moved after the boost (OUT at 0.016 V after 5.9 us at ss_hot, where the transistors reached 2.52 V) | The held gate sat at 2.84 V above S, at the hold clamp's onset, so the clamp took the hold current that should have charged the gate | The gate is held at half the hold V_GS, below every clamp |

A fourth finding is about the definition of t_on. The transition bench takes OUT's final value 5.9 us after
the select. With C_on at 9 x 9 um the gate creeps on its hold current for microseconds, and OUT is still at
2.52 V of its settled 3.48 V then, so 90 % of that value is reached in about 100 ns at ss_hot. The
transistors' t_on by this definition stays under 250 ns at every corner except ss_cold (377 ns). The model
therefore also gives the time to 90 % of OUT's settled level, which its own row holds to 250 ns.
