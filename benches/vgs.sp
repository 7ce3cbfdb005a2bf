* trugate_mux gate-drive bench: channel 0 switched on and off at 0, 2 and 4 V in
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Tap 0 steps 0, 2, 4 V while channel 0 is off; the other taps sit at 2 V
vt0 TS0 0 pwl(0 0 71u 0 71.1u 2 79u 2 79.1u 4)
rt0 TS0 TAP0 10k
vt1 TS1 0 2
rt1 TS1 TAP1 10k
vt2 TS2 0 2
rt2 TS2 TAP2 10k
vt3 TS3 0 2
rt3 TS3 TAP3 10k
cadc OUT 0 5p

* Channel 0 on for 5 us at each input, channel 1 between
vs0 SEL0_SRC 0 pwl(0 0 69u 0 69.001u {vdd} 72u {vdd} 72.001u 0 77u 0 77.001u {vdd} 80u {vdd} 80.001u 0 85u 0 85.001u {vdd})
vs1 SEL1_SRC 0 0

.control
save CAL_DONE xmux.xch0.xswitch.g xmux.xch0.xswitch.s
tran 2n 88u 0 5n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
print cal_end_us
let vgs = v(xmux.xch0.xswitch.g)-v(xmux.xch0.xswitch.s)
* Settled at the end of each 5 us dwell, at 0, 2 and 4 V in
meas tran vgs_0v find vgs at=69.4u
meas tran vgs_2v find vgs at=77.4u
meas tran vgs_4v find vgs at=85.4u
let vgs_min_v = min(min(vgs_0v, vgs_2v), vgs_4v)
* Peak over both edges at every input, from the first select on
meas tran vgs_peak_v max vgs from=64u to=88u
meas tran vgs_low_v min vgs from=64u to=88u
print vgs_min_v vgs_0v vgs_2v vgs_4v vgs_low_v
.endc
