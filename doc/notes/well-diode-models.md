# Well diodes of the kit in ngspice

The isolated p-wells over deep n-well were first drawn with the kit's `diode_pw2dn` and `diode_ps2dn`
models. On the high-impedance nodes of the drivers (G, the clamp nodes) the transient stopped with
"timestep too small", and on the switch's p-well the diode returned currents in powers of two (61 uA,
122 uA, ... 977 uA) at reverse bias, which pulled S to -0.8 V at ss_cold. A DC sweep of a lone
`diode_pw2dn` of 720 um2 shows the same values, so the model itself gives them in this ngspice.

Fix: the wells are kept as their junction capacitance in the estimated wire loads of analog_switch and
replica (0.4 pF from the switch's p-well to VDDH, 10 fF for the wells at G). Forward bias of the wells is
checked from node voltages in the stress bench instead.
