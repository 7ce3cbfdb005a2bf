* channel

.subckt channel IN OUT EN PCAS NHOLD PHOLD VDDL VDDH VSSH GND
xshift EN SH ON ON_N OFF_N OFF PCAS VDDL VDDH VSSH GND SNS level_shifter
xswitch IN OUT SH ON ON_N OFF_N OFF NHOLD PHOLD VDDH VSSH GND SNS analog_switch

* Estimated wire loads between the shifter and the drivers
cw_on ON VSSH 10f
cw_off_n OFF_N VDDH 10f
cw_sh SH GND 10f
.ends channel
