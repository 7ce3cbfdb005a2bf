* trugate_mux on-resistance bench: 100 uA forced through channel 0 while OUT is ramped 0 to 4 V
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* 100 uA into tap 0 once calibration has ended; OUT held by a ramped source
ift 0 TAP0 pwl(0 0 64u 0 64.5u 100u)
vout OUT 0 pwl(0 0 67u 0 107u 4)
ct1 TAP1 0 1p
ct2 TAP2 0 1p
ct3 TAP3 0 1p

* Channel 0 taken at 64.5 us
vs0 SEL0_SRC 0 0
vs1 SEL1_SRC 0 0

.control
save TAP0 OUT CAL_DONE
tran 5n 108u 0 20n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
print cal_end_us
let ron = (v(tap0)-v(out))/100u
meas tran ron_max_ohm max ron from=67u to=107u
meas tran ron_min_ohm min ron from=67u to=107u
meas tran ron_0v find ron at=67u
meas tran ron_4v find ron at=107u
let ron_ratio = ron_max_ohm/ron_min_ohm
print ron_ratio ron_0v ron_4v
.endc
