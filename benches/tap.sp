* trugate_mux tap current bench: DC current into each tap, channel on and off, after 20 us
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Taps at 4 and 0 V behind 10 kohm; each source measures its tap's current
vt0 TS0 0 4
rt0 TS0 TAP0 10k
vt1 TS1 0 0
rt1 TS1 TAP1 10k
vt2 TS2 0 4
rt2 TS2 TAP2 10k
vt3 TS3 0 0
rt3 TS3 TAP3 10k
cadc OUT 0 5p

* Channel 0 (4 V) taken at 64.5 us, channel 1 (0 V) at 85.5 us
vs0 SEL0_SRC 0 pwl(0 0 85u 0 85.001u {vdd})
vs1 SEL1_SRC 0 0

.control
save CAL_DONE i(vt0) i(vt1) i(vt2) i(vt3)
tran 5n 107u 0 20n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
print cal_end_us
* Channel 0 on at 4 V: 20 us after its select
meas tran a0 avg i(vt0) from=84.5u to=85.4u
meas tran a1 avg i(vt1) from=84.5u to=85.4u
meas tran a2 avg i(vt2) from=84.5u to=85.4u
meas tran a3 avg i(vt3) from=84.5u to=85.4u
* Channel 1 on at 0 V
meas tran b0 avg i(vt0) from=105.5u to=106.4u
meas tran b1 avg i(vt1) from=105.5u to=106.4u
meas tran b2 avg i(vt2) from=105.5u to=106.4u
meas tran b3 avg i(vt3) from=105.5u to=106.4u
let i_tap_na = 1e9*max(max(max(abs(a0), abs(a1)), max(abs(a2), abs(a3))), max(max(abs(b0), abs(b1)), max(abs(b2), abs(b3))))
print i_tap_na
.endc
