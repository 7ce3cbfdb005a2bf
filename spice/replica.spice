* replica

* The channel's leaves with the switch, the gate capacitor and both boost capacitors at one eighth
* of their area. The mirrors and clamps are the channel's own, so the settled V_GS is the channel's.
.subckt replica EN GREP PCAS NHOLD PHOLD VDDL VDDH VSSH GND
xshift EN SH ON ON_N OFF_N OFF PCAS VDDL VDDH VSSH GND level_shifter
xcore GND GND GREP GND SH VDDH GND switch_core wsw=8 nfsw=1 cgs=4.95
xon GREP GND ON ON_N OFF_N SH NHOLD VDDH VSSH on_driver con=4.24
xoff GREP GND OFF_N OFF ON PHOLD VDDH VSSH off_driver coff=4.24

* Estimated wire loads
cw_g GREP GND 5f
cw_gw GREP VDDH 10f
.ends replica
