* replica

* A channel with its tap and its output on GND: the same leaves at the same sizes, so its settled V_GS
* is the channel's. GREP is its gate and SREP its source. C_on is 9 x 9 um, not the channel's 14 x 14 um:
* the replica is simulated without the drawn clamp strings' well capacitance, and with the larger C_on its
* boost lifts GREP past 6 V at ff_hot (recal bench).
.subckt replica EN GREP PCAS NHOLD PHOLD VDDL VDDH VSSH GND
xshift EN SH ON ON_N OFF_N OFF PCAS VDDL VDDH VSSH GND SNS level_shifter
xcore GND GND GREP SREP SH VDDH GND SNS switch_core wsw=64 nfsw=8
xon GREP SREP ON ON_N OFF_N SH NHOLD VDDH VSSH GND on_driver con=9
xoff GREP SREP OFF_N OFF ON PHOLD ON_N VDDH VSSH GND off_driver coff=12

* Wire and well loads of the drawn channel, estimated
cw_g GREP GND 15f
cw_s SREP GND 20f
cw_pw SREP VDDH 80f
.ends replica
