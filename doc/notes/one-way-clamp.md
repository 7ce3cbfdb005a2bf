# One-way connection of the clamp strings (tried, not kept)

Every clamp string (hold, tracking and fast) hangs from one node T, which M11, a PMOS switch gated by S,
joins to G. M11 conducts both ways. At turn-off the off boost pulls G down within nanoseconds and T
follows it, while the nodes inside the strings keep their charge on their wells, so the top hold-clamp
diode's body N1 sits up to 0.64 V above its drain T (margin -0.340 V at ss_cold on the extracted channel).

A one-way connection was drawn and simulated at commit ac0d57a: a thick NMOS diode M48 (16 um / 0.5 um)
from M11 to T, in a p-well at S beside the pair, so that current could only flow from G into T. M11 stayed
ahead of it, so M48's drain never fell below S. Its body at S gave it a constant body bias. Each string lost
one lvt diode to make room for M48's drop of about 1.1 V: the hold clamp was M48 and two lvt diodes
(0.42 um / 10 um) over the follower, the tracking clamp the same at three times the W/L, and the fast clamp
M48 and three lvt diodes of 16 um.

## What it did

It removed the forward bias at T. The stress bench's original deck at commit ac0d57a gave 0.052 V at
ss_cold, -0.010 V at tt, 0.019 V at ff_cold, -0.029 V at ss_hot and -0.061 V at ff_hot, where the rest was
set by nodes near VSSH (see the note on junction margins), and no clamp diode was among the worst.

## Why it was not kept

M48's drop moves more with temperature and process than an lvt diode's, so the stack spans more between
ss_cold and ss_hot. A DC sweep of candidate stacks at the five corners, over the hold currents of the code
range, found no three-diode stack with M48 that the DAC's 8.5:1 span brackets at every corner. With one
always-on unit instead of two (16:1) and the unit raised by 8/7 it did bracket, with about 0.09 V to spare
at both ends (code sweep: code 0 2.904 V at ss_cold, code 15 3.090 V at ss_hot). The cold corners then
calibrated at codes 0 and 1, on one or two units of hold current, and the gate landed slowly there:

| Figure (commit ac0d57a) | Corner | Value | Limit or aim |
|---|---|---|---|
| ron_flatness (ron bench) | ss_cold | 1.435 | at most 1.10 |
| Settled V_GS, least of 20 mismatch seeds (vgs bench) | ff_cold | 2.578 V | at least 2.6 V |
| Peak V_GS, largest of 20 mismatch seeds | ff_cold | 4.921 V | at most 5.0 V |
| V_GS 2 us after turn-on, off its settled value | ss_cold | 263 mV | 100 mV |

The flatness row, met before, was missed: the ron bench reads the low end of the range 2 us after
turn-on, while the gate was still 0.3 V above its hold level. Only a stack whose one-way device runs in
strong inversion (0.42 um / 20 um, near its zero temperature coefficient) over a single lvt diode
bracketed VREF with the codes centred, and that is no longer the three-diode stack under the follower that
the specification names for the hold clamp. The one-way connection needs a hold current that follows the
stack's temperature coefficient, or a DAC whose steps are a fixed ratio, before it can be kept.

## Failures met on the way

| Failure | Cause | Fix tried |
|---|---|---|
| Peak V_GS 5.036 V at ff_cold | M48 sits in the fast clamp's path and adds its drop at the peak current | Fast diodes 16 um wide instead of 8 um: 4.883 V |
| A wider M48 (32 um) and M11 (8 um) cut the peak to 4.70 V but left V_GS 194 mV short 2 us after a 4 V turn-on at ff_cold | Their wells take their charge from G when S rises | Only the fast diodes were widened |
| F1, the fast string's top node, 0.28 V over T when S stepped 4 V down with the channel on | FB floated up to F4 while the fast clamp idled, so the fast string could not discharge | FB and PB got a catch to GND (kept) and a long copy of the hold sink as an idle level; the idle sinks took enough of the hold current that tt calibrated at code 15, so they were dropped with the one-way connection |
