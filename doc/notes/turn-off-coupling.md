# Nodes near VSSH at turn-off

SH rises as boost falls, before the off boost starts, so that S is held while the off boost pulls G
down. With 4 V on the channel the shunt then pulls S, and G with it through C_GS, from 4 V to GND within
about 20 ns, while the pair is still on. On the extracted channel at ff_hot this coupled the off driver's
mirror gate NG 0.32 V below VSSH (through the sink M5 and 2.3 fF of routing from G) and the keeper's inner
node K15 0.31 V below VSSH (through 2.7 fF of routing from FB, which M22 pulls from 5.4 V to GND at the
same edge). Stress bench at commit ac0d57a, and the waveforms of that run.

| Failure | Fix |
|---|---|
| NG 0.32 V below VSSH at ff_hot | C2, from NG to VSSH, is 6 x 6 um instead of 4 x 4 um |
| K15 0.31 V below VSSH at ff_hot | NG and the keeper's inner nodes keep 2 um from the swinging nets in the layout, as G, S, B and BP do |

The same edge discharges OUT and the ADC capacitor through the still conducting pair (from 4 V to about
0.1 V at ff_hot), which the next channel then recharges within its settling time. It is not mended: a
later SH would let the off boost pull S below GND (see the note on the turn-off undershoot).
