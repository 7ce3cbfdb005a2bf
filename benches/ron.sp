* trugate_mux on-resistance bench: about 100 uA through channel 0 while OUT is ramped 0 to 4 V
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Two channels, because the low end of the range is read 2 us after turn-on, in the boost's tail, which
* an idle channel's load on the hold lines shapes
xmux TAP0 TAP1 OUT VREF IBIAS CH_EN0 CH_EN1 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT
+ VDDH_SRC VDDH_SRC VDDH VSSH VDDL 0 trugate_two

* Tap 0 behind 10 kohm, 1 V above OUT once calibration has ended; OUT held by a ramped source
vt0 TS0 0 pwl(0 0 64u 0 64.5u 1 67u 1 107u 5)
rt0 TS0 TAP0 10k
vout OUT 0 pwl(0 0 67u 0 107u 4)

* Idle tap behind 10 kohm
vt1 TS1 0 2
rt1 TS1 TAP1 10k

* Channel 0 taken at 64.5 us
vs0 SEL0_SRC 0 0
vs1 SEL1_SRC 0 0

.control
save TS0 TAP0 OUT CAL_DONE DAC0 DAC1 DAC2 DAC3
tran 5n 108u 0 50n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
meas tran code_b0 find v(dac0) at=64u
meas tran code_b1 find v(dac1) at=64u
meas tran code_b2 find v(dac2) at=64u
meas tran code_b3 find v(dac3) at=64u
let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)
print cal_end_us code

* Switch current from the drop across the tap resistor. The picovolt keeps the division finite before
* the tap is driven, where both drops are exactly zero.
let ron = (v(tap0)-v(out))*10k/(v(ts0)-v(tap0)+1e-12)
meas tran ron_max_ohm max ron from=67u to=107u
meas tran ron_min_ohm min ron from=67u to=107u
meas tran ron_0v find ron at=67u
meas tran ron_4v find ron at=107u
let ron_ratio = ron_max_ohm/ron_min_ohm
print ron_ratio ron_0v ron_4v

* Write the curve for the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata ron_curve.txt v(out) ron
.endc
