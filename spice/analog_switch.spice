* analog_switch

* One channel's core as drawn: every bench of the whole mux simulates its extraction in place of this
* subcircuit, so it carries no estimated wire loads.
.subckt analog_switch IN OUT SH ON ON_N OFF_N OFF NHOLD PHOLD VDDH VSSH GND SNS
xcore IN OUT G S SH VDDH GND SNS switch_core wsw=64 nfsw=8
xon G S ON ON_N OFF_N SH NHOLD VDDH VSSH GND on_driver con=14
xoff G S OFF_N OFF ON PHOLD ON_N VDDH VSSH GND off_driver coff=12
.ends analog_switch
