* analog_switch

.subckt analog_switch IN OUT SH ON ON_N OFF_N OFF NHOLD PHOLD VDDH VSSH GND
xcore IN OUT G S SH VDDH GND switch_core wsw=64 nfsw=8
xon G S ON ON_N OFF_N SH NHOLD VDDH VSSH GND on_driver con=9
xoff G S OFF_N OFF ON PHOLD ON_N VDDH VSSH GND off_driver coff=6

* Estimated wire loads
cw_in IN GND 25f
cw_out OUT GND 25f
cw_g G GND 15f
cw_s S GND 20f
* Isolated p-well of the switch pair over its deep n-well, 15.5 um x 10.5 um as drawn, at the kit's
* zero-bias junction capacitance. The kit's pw2dn diode model gives false currents on these nodes in
* ngspice, so the junction is kept as its capacitance.
cw_pw S VDDH 80f
* Well of the off follower, which sits at G
cw_gw G VDDH 10f
.ends analog_switch
