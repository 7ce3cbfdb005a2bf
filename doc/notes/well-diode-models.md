# Well diodes of the kit in ngspice

The isolated p-wells over deep n-well were first drawn with the kit's `diode_pw2dn` and `diode_ps2dn`
models. On the high-impedance nodes of the drivers (G, the clamp nodes) the transient stopped with
"timestep too small", and on the switch's p-well the diode returned currents in powers of two (61 uA,
122 uA, ... 977 uA) at reverse bias, which pulled S to -0.8 V at ss_cold. A DC sweep of a lone
`diode_pw2dn` of 720 um2 shows the same values, so the model itself gives them in this ngspice.

Fix: no well diode is simulated. Forward bias of the wells is checked from node voltages in the stress
bench instead. The schematic first carried the switch's p-well as an estimated 0.4 pF to VDDH, which was
about five times its drawn size and was cut to 80 fF. The drawn channel now replaces every estimate with
Magic's extraction, which counts the overlap of an isolated p-well on its deep n-well as wiring
capacitance (about 20 fF for the switch's well of 15.5 um x 10.5 um) and has no junction capacitance for
any isolated well, so the wells' real junction capacitance is larger than what the benches see. The
replica, which stays schematic, keeps an estimated 80 fF from SREP to VDDH.
