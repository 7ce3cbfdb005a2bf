* trugate_mux transition bench: channel 0 turning on and off with 4 V in and a 1 kohm, 20 pF load
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Channel 0 from a 4 V source of 50 ohm; the other taps are open pins, so selecting one only turns channel 0 off
vt0 TS0 0 4.0
rt0 TS0 TAP0 50
ct1 TAP1 0 1p
ct2 TAP2 0 1p
ct3 TAP3 0 1p

* Load
rl OUT 0 1k
cl OUT 0 20p

* Channel 0 taken at 64.5 us, channel 1 at 70.5 us
vs0 SEL0_SRC 0 pwl(0 0 70u 0 70.001u {vdd})
vs1 SEL1_SRC 0 0

.control
save OUT CH_EN0 CAL_DONE
tran 1n 76u 0 2n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
print cal_end_us
meas tran v_final find v(out) at=70.4u
meas tran en_rise when v(ch_en0)=0.8 rise=1 from=64u
meas tran on_90 when v(out)=0.9*v_final rise=1 from=64u
meas tran en_fall when v(ch_en0)=0.8 fall=1 from=70u
meas tran off_10 when v(out)=0.1*v_final fall=1 from=70u
meas tran on_10 when v(out)=0.1*v_final rise=1 from=64u
meas tran off_90 when v(out)=0.9*v_final fall=1 from=70u
let t_on_ns = (on_90-en_rise)*1e9
let t_off_ns = (off_10-en_fall)*1e9
let t_rise_ns = (on_90-on_10)*1e9
let t_fall_ns = (off_10-off_90)*1e9
print t_on_ns t_off_ns t_rise_ns t_fall_ns v_final
.endc
