# Fast clamp

In a first single-channel run with its drive signals from ideal sources and no fast clamp, V_GS peaked at
5.58 V at ff_hot with 0 V in, against 5.0 V, because the boost
charge is sized for ss_cold with 4 V in.

A passive stack in parallel with the hold clamp cannot serve. Five or six thick NMOS diodes under a PMOS
follower carried 270 nA at V_GS = 3.0 V and only 39 uA at 5.0 V at ff_hot; six wide lvt diodes carried
0.6 uA at 3.0 V. Either would take more than the hold current at the calibrated V_GS. Draining the fast
clamp into the boost node B instead made the settled V_GS depend on the input (3.1 V at 0 V in, 2.2 V at
4 V in).

The first fix was six lvt diodes (4 um / 1 um) under an 8 um PMOS follower, switched to VSSH by an NMOS
whose gate D was driven by a boost detector. The detector copies the reference current and is loaded by
a multiple of the hold-current sink, so D rises only while the boost runs. With a 2:1 load the detector
left the clamp on at rest, because the copy sees 8 V across it and carries more than the reference; 4:1
left it on for more than 1 us after the boost, which pulled the settled V_GS down.

The clamp now has four lvt diodes of 8 um / 1 um under a 16 um follower, sized for the peak of the boost
at ff_cold, and its switch M21 has a detector of its own (the peak detector DF, loaded by 64 hold
currents) with a buffer between VSSH and GND, so the fast clamp acts only near the peak and leaves the
landing to the tracking clamp (see the note on the landing of the boost). Two thick diodes limit D and DF
to about two thresholds above VSSH.
