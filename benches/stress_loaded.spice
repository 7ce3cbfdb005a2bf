* trugate_mux logic with a loaded code, supplies, reference, bias and clock

.include mux_cells.spice

* Supplies; each bench places its top and feeds the channels from VDDH_SRC
vdl VDDL 0 {vdd}
vdh VDDH_SRC 0 {vddh}
vsh VSSH 0 {vssh}
vih VDDH_SRC VDDH 0

* Reference and bias
vrf VREF_SRC 0 {vref}
rrf VREF_SRC VREF 10k
ibs VDDL IBIAS {ibias}

* Clock with rising edges at n + 0.5 us
vclk CLK_SRC 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk CLK_SRC CLK 100
ren EN_SRC EN 1k
rs0 SEL0_SRC SEL0 1k
rs1 SEL1_SRC SEL1 1k

* Load the code given by the parameter trim, which the stress script takes from the calibration of its
* first deck, so that the search is skipped and the code is set at clock 2
vtl TL_SRC 0 {vdd}
rtl TL_SRC TRIM_LOAD 1k
vtr0 TR0_SRC 0 {vdd*(trim-2*floor(trim/2))}
vtr1 TR1_SRC 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtr2 TR2_SRC 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtr3 TR3_SRC 0 {vdd*floor(trim/8)}
rtr0 TR0_SRC TRIM0 1k
rtr1 TR1_SRC TRIM1 1k
rtr2 TR2_SRC TRIM2 1k
rtr3 TR3_SRC TRIM3 1k

xctrl CLK EN SEL0 SEL1 CMP_OUT TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3 CH_EN0 CH_EN1 CH_EN2 CH_EN3
+ DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CAL_DONE VDDL 0 trugate_ctrl_cosim
ccal CAL_DONE 0 5f
