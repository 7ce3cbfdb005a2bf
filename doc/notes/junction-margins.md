# Junction margins on the extracted channel

`rating_margin_v` is -0.340 V at ss_cold on the extracted channel (stress bench, sign-off run at fb09abd),
against at least 0 V. Three attempts are recorded here. Each ran the stress bench at ss_cold (calibrated
code 8), on the extraction of the channel drawn at 0472d64, with the elements named added to the extracted
netlist by hand, and the vgs bench at ss_cold on the same netlists (nominal, no mismatch). Every junction
with less than 0.05 V of margin was listed with the time of its worst point.

## What forward-biases, at the design as it stands

| Junction | Worst | When | Cause |
|---|---|---|---|
| Top hold-clamp diode, its body N1 over T | -0.340 | turn-off | M11 pulls T down into G within nanoseconds; N1 can only discharge through the 20 um diodes below it |
| Switch pair's drains at OUT and IN | -0.295 | turn-on | S floats once SH falls; G lifts it by about k Vth / (1 - k), with k the share of S's capacitance that is G's, until the channel forms |
| Limiter well DFC over DF, DC over D | -0.294 | edges | the limiters' wells lag their diodes' sources |
| Replica's S over its grounded drains | -0.286 | first enable | as for the switch pair |
| DFN over the GND n-well of its PMOS | -0.235 | turn-on | 10.9 fF of routing from G to DFN in the extraction |
| PB under VSSH | -0.219 | tap step while on | PB floats while the tracking clamp is idle, and S's step couples it down through MT4 |

## Attempts

| Attempt | Change | Least margin, ss_cold | Settled V_GS with 4 V in, ss_cold | What it showed |
|---|---|---|---|---|
| 1 | 50 fF, then 100 fF, from each clamp node to S | not measured: dropped for its V_GS | below 2.17 V (driver bench, C_on 9 x 9 um) | each boost must charge these capacitors as the nodes move from S to their levels (see the note on the clamp strings) |
| 2 | C_on 12, 14 and 16 um with M_on 1, 2 and 4 um | -0.340 V (C_on 14 um, M_on 4 um, kept) | 2.997 V (vgs bench, as for attempt 3) | fixed the settled V_GS, not the junctions |
| 3a | Hold-clamp diodes' bodies at N3 instead of their sources | -1.950 V | - | the lvt diodes' gate-to-body and drain-to-body ratings fail with T 3.7 V above N3: no body choice other than the source serves a 1.8 V device here |
| 3b | Limiters' bodies (M30, M38) at VSSH, 20 fF from DC to VSSH | DC, DFC junctions cleared | 2.997 V | adopted in the fix set below |
| 3c | 400 fF from S to GND in the channel and the replica | switch and replica drains +0.008 V | 2.996 V | the extra capacitance on S cuts k enough that S stays within 0.3 V of the lower drain |
| 3d | 150 fF from N1 to T, 50 fF from P1 to T | the hold and tracking clamps' top diodes cleared | 2.998 V | coupling N1 and P1 to T lets them fall with it at turn-off; unlike capacitors to S they carry no charge on a turn-on |
| 3e | 60 fF from PB to VSSH | PB cleared | 2.859 V | costs 140 mV of settled V_GS at 4 V in, so 20 fF was taken |
| 3f | all of 3b, 3c, 3d, 20 fF at PB, and the G-to-DFN routing removed | -0.082 V (PB), next +0.001 V (switch drains) | 2.982 V (spread 60 mV, aim 50 mV) | best figure; not yet drawn |

## What is left

Attempt 3f is the fix set to draw: a 14 x 14 um MIM from S to GND in switch_core, 8 x 8 um from N1 to T
and 5 x 5 um from P1 to T, 3 x 3 um from DC to VSSH and from PB to VSSH, the limiters M30 and M38 in a
VSSH well, and DFN routed away from G. It leaves PB 0.38 V under VSSH on a tap step and the switch drains
with 1 mV of margin at turn-on, so it meets neither the row nor a margin worth drawing at ss_cold alone,
and the other corners were not run. PB needs a driven idle level rather than more capacitance, because
any capacitance at PB slows the tracking clamp's release at turn-on.
