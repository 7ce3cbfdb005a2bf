* trugate_mux whole-mux bench: calibration, then a select sequence
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Each channel's high supply through its own sense source
vic0 VDDH_SRC VDDH_CH0 0
vic1 VDDH_SRC VDDH_CH1 0
vic2 VDDH_SRC VDDH_CH2 0
vic3 VDDH_SRC VDDH_CH3 0
xmux TAP0 TAP1 TAP2 TAP3 OUT VREF IBIAS CH_EN0 CH_EN1 CH_EN2 CH_EN3 DAC0 DAC1 DAC2 DAC3
+ REP_EN CMP_EN CMP_OUT VDDH_CH0 VDDH_CH1 VDDH_CH2 VDDH_CH3 VDDH VSSH VDDL 0 trugate_mux

* Taps behind the 10 kohm board resistors
vt0 TS0 0 4.0
vt1 TS1 0 0.0
vt2 TS2 0 3.5
vt3 TS3 0 0.5
rt0 TS0 TAP0 10k
rt1 TS1 TAP1 10k
rt2 TS2 TAP2 10k
rt3 TS3 TAP3 10k

* ADC sampling capacitor
cadc OUT 0 5p

* Sequence 0 1 0 2 3 1 with 3 us dwells, then 0 1 0 with 1 us dwells, then 0 held
vs0 SEL0_SRC 0 pwl(0 0 67u 0 67.001u {vdd} 70u {vdd} 70.001u 0 76u 0 76.001u {vdd} 82u {vdd} 82.001u 0
+ 83u 0 83.001u {vdd} 84u {vdd} 84.001u 0)
vs1 SEL1_SRC 0 pwl(0 0 73u 0 73.001u {vdd} 79u {vdd} 79.001u 0)

.control
save OUT CAL_DONE DAC0 DAC1 DAC2 DAC3 i(vih) i(vic0) i(vic1) i(vic2) i(vic3)
+ xmux.xch0.xswitch.g xmux.xch0.xswitch.s xmux.xch1.xswitch.g xmux.xch1.xswitch.s
+ xmux.xch2.xswitch.g xmux.xch2.xswitch.s xmux.xch3.xswitch.g xmux.xch3.xswitch.s
* A 50 ns max step moved settle_error_mv by 0.04 uV and bbm_gap_ns by 0.02 ns from 20 ns at ff_hot
tran 2n 96u 0 50n

* Check that calibration ended and print its code
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_done_us = cal_done_us*1e6
print cal_done_us
meas tran code_b0 find v(dac0) at=90u
meas tran code_b1 find v(dac1) at=90u
meas tran code_b2 find v(dac2) at=90u
meas tran code_b3 find v(dac3) at=90u
let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)
print code

* Write the waveforms that the post script measures
linearize OUT i(vih) i(vic0) i(vic1) i(vic2) i(vic3) xmux.xch0.xswitch.g xmux.xch0.xswitch.s xmux.xch1.xswitch.g xmux.xch1.xswitch.s xmux.xch2.xswitch.g xmux.xch2.xswitch.s xmux.xch3.xswitch.g xmux.xch3.xswitch.s
set wr_singlescale
set wr_vecnames
wrdata mux.txt OUT i(vih) i(vic0) i(vic1) i(vic2) i(vic3) xmux.xch0.xswitch.g-xmux.xch0.xswitch.s xmux.xch1.xswitch.g-xmux.xch1.xswitch.s xmux.xch2.xswitch.g-xmux.xch2.xswitch.s xmux.xch3.xswitch.g-xmux.xch3.xswitch.s
.endc
