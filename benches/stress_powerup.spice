* trugate_mux power-up stress: logic held disabled and channel 0 at 4 V in

.include mux_cells.spice

* Reference behind 10 kohm; each order ramps VREF_SRC with VDDH
rrf VREF_SRC VREF 10k

* Tap 0 at 4 V before any supply, as a battery tap is, and the ADC capacitor. One channel stands for
* the four, which are identical and all off.
vt0 TS0 0 4
rt0 TS0 TAP0 10k
cadc OUT 0 5p

* The logic runs its clock with EN held low
vclk CLK_SRC 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk CLK_SRC CLK 100
ren 0 EN 1k
rs0 0 SEL0 1k
rs1 0 SEL1 1k

xctrl CLK EN SEL0 SEL1 CMP_OUT 0 0 0 0 0 CH_EN0 CH_EN1 CH_EN2 CH_EN3 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CAL_DONE
+ VDDL 0 trugate_ctrl_cosim
ccal CAL_DONE 0 5f
xmux TAP0 OUT VREF IBIAS CH_EN0 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT VDDH VDDH VSSH VDDL 0 trugate_one
