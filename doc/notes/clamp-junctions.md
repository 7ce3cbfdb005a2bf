# Hold clamp nodes at turn-off

Each lvt diode of the hold clamp sits in its own p-well with its body at its source. When the off boost
pulls G from S + 3 V to S - V_off in a few tens of nanoseconds, the nodes between the diodes (N1 to N3) keep
their charge, so each diode's drain junction (n+ at the node above, p-well at the node below) was forward
biased by up to 0.7 V, and the internal nodes floated above G in the off state.

Fix: each clamp node has a thick NMOS to G whose gate is S. While the channel is on its gate-source voltage
is about -2 V and it is off; once G falls below S it conducts like the off follower and pulls the node to G.
The same is done for the six nodes of the fast clamp.

A first version put these devices' bodies at G, which forward-biased their source junctions while the
channel was on and halved the settled V_GS (1.4 V at tt). Their bodies are now at VSSH, in the shared VSSH
p-well.
