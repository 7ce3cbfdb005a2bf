# S below GND at turn-off

The first cut's stress bench found S of a channel that turns off with 0 V in at about 1 V below GND for a
while (`rating_margin_v` -0.70 V at tt, -0.76 V at ss_cold). The off boost kept pulling G down after the
switch had opened, and S, now floating, followed through the gate-source capacitance, about half of S's
capacitance. SH rose only 80 to 130 ns after OFF_N fell, and the shunt, sized for about 1 uA, then
restored S slowly. Below GND, S forward-biased the shunt's drain junction and, through the clamp parked
at S, the hold clamp follower's n-well.

Fix: SH now rises together with the fall of ON, before the off boost starts, and the shunt is a 16 um
device that holds S at GND through the boost's tail. Because the shunt now acts while the switch is still opening, it takes a little charge from
OUT at each deselect; the mux bench prints the lowest OUT during each break-before-make gap
(`out_gap_min_v`), which stays within a few tens of millivolts of GND.

A weak off boost was needed as well: with a strong M_off, G fell faster than a tap behind 10 kohm could
follow, and the tap dipped by several hundred millivolts at turn-off. M_off is now 0.5 um / 2 um, which
keeps the dip near 0.15 V in the schematic's design runs, while t_off stays far inside its limit.
