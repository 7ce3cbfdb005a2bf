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

## The drawn channel after its review

The review of the drawn channel traced the misses to the circuit and the routing. The design now holds S
on its shunt until the pair conducts (see "S floating at turn-on"), puts the limiters M30 and M38 in the
VSSH well with 3 x 3 um capacitors at DC and DFC, gives PB and FB a catch (an NMOS from GND gated by NHOLD),
puts 6 x 6 um on NG, and keeps the quiet nodes 2 um from the swinging ones in the layout. The stress bench
now rates six decks (see the note on the stress bench). In the clean-clone sign-off run of commit c0f09f1 the
row reads, by deck and corner:

| Deck | ss_cold | tt | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| switching | -0.309 | -0.301 | -0.314 | -0.285 | -0.229 |
| EN dropped with channel 0 on | -0.313 | -0.301 | -0.310 | -0.280 | -0.241 |
| tracking wake | -0.328 | -0.337 | -0.324 | -0.299 | -0.331 |
| power-up, VDDL last | -0.352 | -0.257 | -0.167 | -0.116 | -0.345 |
| power-up, VDDL first | -0.154 | -0.017 | +0.058 | +0.009 | -0.103 |
| power-up, VSSH last, tap at 4 V | -0.387 | -0.323 | -0.211 | -0.161 | -0.387 |

| Junction or rating | Worst | Deck | Cause |
|---|---|---|---|
| Top hold-clamp diode, its body N1 over T | -0.337 | switching, EN drop, wake | M11 pulls T down with G at turn-off while N1 keeps its charge |
| DD over the GND n-well of its PMOS | -0.387 | VSSH last, ss_cold and ff_cold | the detector's buffers sit between VSSH and GND and have no supply while VSSH is at GND, so VDDH's ramp lifts DD |
| The level shifter's MP5 drain over its n-well at VDDL | -0.352 | VDDL last | the release driver's output is lifted while VDDL is absent |
| G over VDDH at M2C | -0.154 | VDDL first | G is lifted past VDDH while VDDH ramps |
| Lowest hold-clamp diode's gate to source, over 1.98 V | -0.331 | wake | the diode carries the boost's excess at the peak (ff_cold) |
| Top tracking-clamp diode, its body P1 over T | -0.345 | VDDL last | P1 keeps its charge while T falls (ff_cold) |

## Attempts on the reviewed design

| Attempt | Change | Least margin | What it showed |
|---|---|---|---|
| 1 | On the extraction of 62d2f09, by hand: the S sense and its latch, the limiters in the VSSH well, the PB catch | -0.338 V at ss_cold, -0.310 V at tt, -0.253 V at ff_cold (switching deck) | the pair's drains, the replica's S, DC, DFC and PB left the list; N1 over T stayed, and the NAND's new stack node went under GND |
| 2 | Drawn at commit ac0d57a: attempt 1, a one-way connection from G to the strings, the DAC at 16:1, the quiet-node clearances | +0.052 V at ss_cold, -0.010 V at tt, +0.019 V at ff_cold, -0.029 V at ss_hot, -0.061 V at ff_hot (switching deck) | the clamp diodes left the list; NG and the keeper node K15 were left near VSSH. Not kept: ron_flatness was missed at ss_cold (1.435), see "One-way connection of the clamp strings" |
| 3 | Drawn at commit c0f09f1: attempt 2 without the one-way connection and at 8.5:1, with 6 x 6 um on NG | -0.387 V at ff_cold and ss_cold over the six decks (switching deck -0.314 V worst, ss_hot) | every other row met at the five corners; the table above |

The best figure, -0.061 V over the switching deck, is attempt 2's, which misses ron_flatness. A one-way
connection that keeps the three-diode hold clamp needs a hold current that follows the stack's temperature
coefficient, and the power-up decks need the detectors' buffers and the release driver held while their
supplies are absent.
