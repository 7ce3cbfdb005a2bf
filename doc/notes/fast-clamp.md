# Fast clamp

In a first single-channel run with its drive signals from ideal sources and no fast clamp, V_GS peaked at
5.58 V at ff_hot with 0 V in, against 5.0 V, because the boost
charge is sized for ss_cold with 4 V in.

A passive stack in parallel with the hold clamp cannot serve. Five or six thick NMOS diodes under a PMOS
follower carried 270 nA at V_GS = 3.0 V and only 39 uA at 5.0 V at ff_hot; six wide lvt diodes carried
0.6 uA at 3.0 V. Either would take more than the hold current at the calibrated V_GS. Draining the fast
clamp into the boost node B instead made the settled V_GS depend on the input (3.1 V at 0 V in, 2.2 V at
4 V in).

Fix: six lvt diodes (4 um / 1 um) under an 8 um PMOS follower, switched to VSSH by an NMOS whose gate D is
driven by a boost detector. The detector copies the reference current and is loaded by eight hold-current
sinks, so D rises only while the boost runs. With a 2:1 load the detector left the clamp on at rest,
because the copy sees 8 V across it and carries more than the reference; 4:1 left it on for more than
1 us after the boost, which pulled the settled V_GS down. 8:1 turns it off within the boost's tail.
Two thick diodes limit D to about two thresholds above VSSH.
