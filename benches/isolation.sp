* trugate_mux off-isolation bench: channel 0 on at 2 V, channel 1 off with 100 kHz on its tap
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

xmux TAP0 TAP1 OUT VREF IBIAS CH_EN0 CH_EN1 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT
+ VDDH_SRC VDDH_SRC VDDH VSSH VDDL 0 trugate_two

* Tap 0 at 2 V; tap 1 carries 1 V of 100 kHz around 2 V from 70 us; both behind 10 kohm
vt0 TS0 0 2
rt0 TS0 TAP0 10k
vt1 TS1 0 sin(2 1 100k 70u)
rt1 TS1 TAP1 10k
cadc OUT 0 5p

* Channel 0 taken at 64.5 us
vs0 SEL0_SRC 0 0
vs1 SEL1_SRC 0 0

.control
save OUT TAP1 CAL_DONE DAC0 DAC1 DAC2 DAC3
tran 5n 90u 0 50n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
meas tran code_b0 find v(dac0) at=64u
meas tran code_b1 find v(dac1) at=64u
meas tran code_b2 find v(dac2) at=64u
meas tran code_b3 find v(dac3) at=64u
let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)
print cal_end_us code

* One whole period, once the select and the tap's sine have settled
meas tran out_pp pp v(out) from=80u to=90u
meas tran tap_pp pp v(tap1) from=80u to=90u
let off_isolation_db = 20*log10(out_pp/tap_pp)
print off_isolation_db
.endc
