# Replica gate at power-up

The first cut's replica was a channel at one eighth of the switch and capacitor sizes. While VDDH ramped
and IBIAS was still absent, no driver had a hold current, and the ramp lifted each gate through the well of
its off follower. A channel's gate has about 0.6 pF to its S and rose by at most 0.15 V; the replica's gate
had one eighth of that and rose by 0.55 to 0.77 V, over the 0.3 V of `start_up`.

Two more faults came up while this was mended:

| Failure | Cause | Fix |
|---|---|---|
| Replica at one eighth lands at another V_GS after its boost | C_on and the gate's parasitics do not scale with the switch, so the boost's charge ends at a different level | The replica is the channel's own leaves at full size, with its own S (SREP) on a shunt, so its settled V_GS and its landing are the channel's |
| G rises at power-up with no hold current | Leakage of the cascode M2C's drain junction charges G while nothing sinks it | A keeper in off_driver: a switch gated by ON_N over a stack of long devices to VSSH, sixteen in series so that its current stays small at ff_hot |
| The detectors' outputs float at power-up | D and DF have no hold current before IBIAS arrives | A small NMOS on each, gated by ON_N, holds it at VSSH while the channel is off |

When the drawn channel's C_on grew to 14 x 14 um (see the note on the clamp strings), the replica, which is
simulated from the schematic without the strings' well capacitance, kept a C_on of 9 x 9 um: with 14 x 14 um
and 11 x 11 um its gate peaked at 6.1 V and 6.0 V at ff_hot over a second calibration (recal bench), against
4.44 V with 9 x 9 um. Its settled V_GS, which calibration reads, does not depend on C_on.

An n-well under the cascode's drain (so that its leakage went to a node other than G) was tried first and
broke turn-on, because the well added capacitance on G.

The powerup bench reads the highest V_GS of the replica and of the four channels while the supplies ramp
in both orders (`vgs_max_v`); the results table of the README gives the figure.
