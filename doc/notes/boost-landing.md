# Landing of the boost at the hold level

In the first cut the boost left G above its hold level, and the hold clamp, which carries only a few
hold currents, took several microseconds to bring it down. That tail, not the RC settling of the tap,
set the mux's settling error (1.027 mV at ff_cold, code 1).

The on-driver now ends the boost in three stages, each switched by a detector that compares a copy of
the mirror's reference current with a multiple of the hold current:

| Stage | Enabled while | Job |
|---|---|---|
| Fast clamp (four wide lvt diodes, follower M20, switch M21) | DF is high: the reference exceeds 64 hold currents | Stops the peak of the boost under 5 V |
| Tracking clamp (three lvt diodes at three times the hold clamp's W/L, follower MT4, switch MT5) | D is high: the reference exceeds 4 hold currents | Holds V_GS at the hold level while the boost decays |
| Hold clamp (three long lvt diodes, follower M10) | always | Sets the settled V_GS against the hold current |

Because the tracking clamp's diodes run at the hold clamp's current density when the boost has decayed to
its switching point, G is already at the hold level when the tracking clamp lets go.

Failures on the way:

| Failure | Cause | Fix |
|---|---|---|
| Detectors coupled to the VDDH ramp | Their buffers were supplied from ON, which follows VDDH at power-up | Buffers between VSSH and GND |
| PB, P3, FB and F4 driven past their junctions at the edges | The parking switches released in the wrong order, and the well of each follower coupled its edge onto the clamp node | PB and FB parked by ON_N first, P3 and F4 by SH through weak devices, and MIM capacitors from P3 and F4 to S |
| V_GS dragged under the hold level at ff_hot | With an 8 hold-current threshold the fast clamp stayed on into the boost's tail | The peak detector's sink is 64 hold currents |
| The boost landed slowly with a 14 x 14 um gate-source MIM capacitor | The capacitor doubled the charge that the tracking clamp had to settle | The capacitor was removed |

A case that the schematic hides is a turn-on with 4 V in and OUT at 0 V, where S rises by 4 V after the
boost has decayed. The part of G's capacitance that does not follow S pulls V_GS down, and the hold
current restores it. On the schematic the dip is about 0.35 V. On the extracted channel the clamp strings'
wells add much more, which set the sizes of C_on and M_on; see the note on the clamp strings.
