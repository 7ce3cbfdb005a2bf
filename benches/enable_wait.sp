* trugate_mux enable after power-up: supplies and IBIAS ramped together from zero, then EN and the search
.include mux_cells.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* EN rises wait after the 1 us ramp ends; settled=1 starts every supply at its value instead, for the
* reference search
.param wait=100u settled=0
.param t_en={1u+wait}
.csparam t_en={1u+wait}

* Supplies, VREF and IBIAS from zero together in 1 us
vdl VDDL 0 pwl(0 {settled*vdd} 1u {vdd})
vdh VDDH_SRC 0 pwl(0 {settled*vddh} 1u {vddh})
vsh VSSH 0 pwl(0 {settled*vssh} 1u {vssh})
vih VDDH_SRC VDDH 0
vic0 VDDH_SRC VDDH_CH0 0
vic1 VDDH_SRC VDDH_CH1 0
vic2 VDDH_SRC VDDH_CH2 0
vic3 VDDH_SRC VDDH_CH3 0
vrf VREF_SRC 0 pwl(0 {settled*vref} 1u {vref})
rrf VREF_SRC VREF 10k
ibs 0 IBIAS pwl(0 {settled*ibias} 1u {ibias})

xmux TAP0 TAP1 TAP2 TAP3 OUT VREF IBIAS CH_EN0 CH_EN1 CH_EN2 CH_EN3 DAC0 DAC1 DAC2 DAC3
+ REP_EN CMP_EN CMP_OUT VDDH_CH0 VDDH_CH1 VDDH_CH2 VDDH_CH3 VDDH VSSH VDDL 0 trugate_mux

* Taps behind the 10 kohm board resistors, and the ADC capacitor
vt0 TS0 0 4.0
vt1 TS1 0 0.0
vt2 TS2 0 3.5
vt3 TS3 0 0.5
rt0 TS0 TAP0 10k
rt1 TS1 TAP1 10k
rt2 TS2 TAP2 10k
rt3 TS3 TAP3 10k
cadc OUT 0 5p

* Logic on its clock from the start, EN at t_en, SEL at channel 0
vclk CLK_SRC 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk CLK_SRC CLK 100
ven EN_SRC 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren EN_SRC EN 1k
rs0 0 SEL0 1k
rs1 0 SEL1 1k
xctrl CLK EN SEL0 SEL1 CMP_OUT 0 0 0 0 0 CH_EN0 CH_EN1 CH_EN2 CH_EN3 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CAL_DONE
+ VDDL 0 trugate_ctrl_cosim
ccal CAL_DONE 0 5f

.control
save CAL_DONE DAC0 DAC1 DAC2 DAC3 xmux.nunit xmux.pcas xmux.nhold xmux.phold xmux.grep xmux.xrep.srep
let t_stop = t_en + 66u
tran 10n $&t_stop 0 200n

* Search end and its code
meas tran cal_done when v(cal_done)=0.8 rise=1
let cal_after_en_us = (cal_done-t_en)*1e6
let t_code = cal_done + 1u
meas tran code_b0 find v(dac0) at=$&t_code
meas tran code_b1 find v(dac1) at=$&t_code
meas tran code_b2 find v(dac2) at=$&t_code
meas tran code_b3 find v(dac3) at=$&t_code
let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)
print cal_after_en_us code

* Write the bias and hold lines and the replica's V_GS
linearize xmux.nunit xmux.pcas xmux.nhold xmux.phold xmux.grep xmux.xrep.srep
set wr_singlescale
set wr_vecnames
wrdata enable_wait.txt xmux.nunit xmux.pcas xmux.nhold xmux.phold xmux.grep-xmux.xrep.srep
.endc
