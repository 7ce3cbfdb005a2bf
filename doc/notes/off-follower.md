# Off follower at ff_hot

While a channel is off, its off follower holds G one threshold below S, against the hold sink. In the first
cut it was an NMOS from VDDH with its gate on S, its source on G and its body on G, and that threshold was
only 0.23 V at ff_hot. When OUT rose by 4 V for another channel, the gate-drain capacitance of each off
switch lifted its G by about 0.3 V, above S, and the hold sink took microseconds to pull it back. The mux
bench counted this as a channel turning on during another's dwell (`bbm_gap_ns` -10903 ns at ff_hot, on
the schematic).

| Attempt | Result |
|---|---|
| Body of the follower on VSSH, drain on VDDH | V_GS of an off channel rests at -0.58 V at ff_hot and the gap is met, but the idle VDDH current of each off channel rose from 0.17 uA to 0.80 uA at tt (mux bench, schematic). With 8 V from drain to body, the kit's model gives the follower a body current of two to five times its drain current, which now flows to VSSH instead of back into G. |
| The same, with the off driver's hold source at a quarter of PHOLD | 0.37 uA per off channel, and `idd_channel_ua` 0.508 uA at tt, over its 0.5 uA. |
| A diode from S: drain and gate on S, source on G, body on VSSH | The follower's current now comes from S, which the shunt holds at GND, and it sees only V_off from drain to source. An off channel draws 0.018 uA from VDDH at tt, `idd_channel_ua` is 0.331 uA, and the gap at ff_hot is 444 ns (mux bench, schematic). |

The design keeps the last one with the quarter-size hold source. The follower no longer needs a p-well of
its own, which also takes about 10 fF of well capacitance off G.

A smaller C_off (6 x 6 um) was tried to save area. The off boost then ran long enough at ss_cold that the
next channel turned on before the last one's gate had fallen below 0 V, and the power-up figure grew.
C_off is 12 x 12 um.
