# Hold and fast clamps in the off state

Each lvt diode of the hold clamp sits in its own p-well with its body at its source, and the clamp's
PMOS follower sits in its own n-well at its source N3. In the off state G is at S - V_off, below GND,
because S is shunted to GND.

First failure: when the off boost pulled G from S + 3 V to S - V_off in a few tens of nanoseconds, the
nodes between the diodes (N1 to N3) kept their charge, so each diode's drain junction was forward-biased
by up to 0.7 V. The first fix was a thick NMOS from each clamp node to G, gated by S, with its body at
VSSH. (With its body at G it forward-biased its source while the channel was on and halved the settled
V_GS.)

Second failure, found by the stress bench: those pull-downs carried N3, and with it the follower's n-well,
down to G, 1.4 V below the substrate (`rating_margin_v` -1.44 V at tt, -1.48 V at ss_cold). No placement of
the diodes' bodies avoids both faults while the clamp stays on G in the off state.

Fix: both clamps now hang from G through a thick PMOS switch (M11) whose gate is S and whose n-well is at
VDDH. It conducts while G is above S, as it is whenever the channel is on, and opens when G goes below S.
While the channel is off, one NMOS gated by SH parks the bottom of each clamp at S, and the diodes above
it discharge in their forward direction, so every clamp node rests at or above S and no junction or well
is forward-biased. on_driver gained the port SH for this.
