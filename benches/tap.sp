* trugate_mux tap current bench: DC current into tap 0 with channel 0 on and off, at 4 and 0 V, 20 us after each select
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

xmux TAP0 OUT VREF IBIAS CH_EN0 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT VDDH_SRC VDDH VSSH VDDL 0 trugate_one

* Tap 0 behind 10 kohm, stepped only while channel 0 is off; its source measures the tap's current.
* While channel 0 is off, OUT holds the other level on the ADC capacitor.
vt0 TS0 0 pwl(0 4 86u 4 86.1u 0 127u 0 127.1u 4)
rt0 TS0 TAP0 10k
cadc OUT 0 5p

* Channel 0 taken at 64.5 us (4 V), off at 85.5 us (0 V, OUT 4 V), taken at 105.5 us (0 V)
* and off at 126.5 us (4 V, OUT 0 V); the select of channel 1, which is not placed, only turns it off
vs0 SEL0_SRC 0 pwl(0 0 85u 0 85.001u {vdd} 105u {vdd} 105.001u 0 126u 0 126.001u {vdd})
vs1 SEL1_SRC 0 0

.control
save CAL_DONE DAC0 DAC1 DAC2 DAC3 i(vt0)
tran 5n 147.5u 0 50n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
meas tran code_b0 find v(dac0) at=64u
meas tran code_b1 find v(dac1) at=64u
meas tran code_b2 find v(dac2) at=64u
meas tran code_b3 find v(dac3) at=64u
let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)
print cal_end_us code

* Average over the last 0.9 us of each state
meas tran i_on_4v avg i(vt0) from=84.5u to=85.4u
meas tran i_off_0v avg i(vt0) from=104.5u to=105.4u
meas tran i_on_0v avg i(vt0) from=125.5u to=126.4u
meas tran i_off_4v avg i(vt0) from=146.5u to=147.4u
let i_tap_na = 1e9*max(max(abs(i_on_4v), abs(i_off_0v)), max(abs(i_on_0v), abs(i_off_4v)))
print i_tap_na
.endc
