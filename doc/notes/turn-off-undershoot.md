# S below GND at turn-off

The stress bench finds S of a channel that turns off with 0 V in at about 1 V below GND for a while
(`rating_margin_v` -0.70 V at tt, -0.76 V at ss_cold). The off boost keeps pulling G down after the switch
has opened, from about V_T to S - V_off, and S, now floating, follows through the 0.4 pF gate-source
capacitor, which is about half of S's capacitance. SH rises only 80 to 130 ns after OFF_N falls, and the
shunt, sized for about 1 uA, then restores S slowly. Below GND, S forward-biases the shunt's drain
junction, and through the clamp parked at S, the hold clamp follower's n-well.

This is not fixed yet and stands on the pending list. The ways out that were considered: raise SH together
with OFF_N so that the shunt holds S through the boost's tail (this needs a stronger shunt, which the
plan kept weak so that G can follow S when an off channel's S is pulled from a 4 V tap); add capacitance
from S to GND, which slows the signal path; or end the off boost at the switch's threshold and let the
hold sink take G the rest of the way.
