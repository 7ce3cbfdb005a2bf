* trugate_mux levels above the leaves, and the logic's co-simulation wrapper

.include ../spice/trugate_mux.spice
.include ../spice/trugate_one.spice
.include ../spice/trugate_two.spice
.include ../spice/channel.spice
.include ../spice/analog_switch.spice
.include ../spice/replica.spice
.include ../spice/trugate_ctrl_cosim.spice
