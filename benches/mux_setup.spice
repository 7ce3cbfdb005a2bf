* trugate_mux logic, supplies, reference, bias and clock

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

* Clock with rising edges at n + 0.5 us; enable at 2 us, so calibration ends at 63.5 us
vclk CLK_SRC 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk CLK_SRC CLK 100
ven EN_SRC 0 pwl(0 0 2u 0 2.001u {vdd})
ren EN_SRC EN 1k
rs0 SEL0_SRC SEL0 1k
rs1 SEL1_SRC SEL1 1k

xctrl CLK EN SEL0 SEL1 CMP_OUT 0 0 0 0 0 CH_EN0 CH_EN1 CH_EN2 CH_EN3 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CAL_DONE
+ VDDL 0 trugate_ctrl_cosim
ccal CAL_DONE 0 5f
