* trugate_mux transition bench: channel 0 turning on and off with 4 V in and a 1 kohm, 20 pF load
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

xmux TAP0 OUT VREF IBIAS CH_EN0 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT VDDH_SRC VDDH VSSH VDDL 0 trugate_one

* The row asks for 4 V DC in, so tap 0 is driven from 50 ohm and not through the 10 kohm board resistor
vt0 TS0 0 4.0
rt0 TS0 TAP0 50

* Load
rl OUT 0 1k
cl OUT 0 20p

* Channel 0 taken at 64.5 us; a select of channel 1, which is not placed, turns it off at 70.5 us
vs0 SEL0_SRC 0 pwl(0 0 70u 0 70.001u {vdd})
vs1 SEL1_SRC 0 0

.control
save OUT CH_EN0 CAL_DONE DAC0 DAC1 DAC2 DAC3
* The truncation error sets the step at the edges; at tt, a 50 ns max step moved t_on and t_off by 0.04 ns from 2 ns
tran 1n 71.5u 0 50n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
meas tran code_b0 find v(dac0) at=64u
meas tran code_b1 find v(dac1) at=64u
meas tran code_b2 find v(dac2) at=64u
meas tran code_b3 find v(dac3) at=64u
let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)
print cal_end_us code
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

* Write the edges for the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata transition_edges.txt v(out) v(ch_en0)
.endc
