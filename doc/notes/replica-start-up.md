# Replica gate at power-up

The powerup bench counts the replica's gate with the four channels. While VDDH ramps and IBIAS is still
absent, no driver has a hold current, and the ramp lifts each gate through the well of its off follower
(about 10 fF to VDDH). A channel's gate has about 0.6 pF to its S, so it rises by at most 0.15 V; the
replica's gate has one eighth of that and rises by 0.55 to 0.77 V, over the 0.3 V of the specification.
The replica's switch has S, IN and OUT on GND, so this joins nothing, but the row is missed as written and
stands on the pending list. A fix must hold GREP low without a hold current, for example a pull-down
released by REP_EN, and must not load GREP during calibration.
