* trugate_ctrl co-simulation wrapper

.subckt trugate_ctrl_cosim CLK EN SEL0 SEL1 CMP_OUT TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3
+ CH_EN0 CH_EN1 CH_EN2 CH_EN3 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CAL_DONE VDDL GND

* input cells
xin_clk CLK GND GND VDDL VDDL clk_in sky130_fd_sc_hd__buf_2
xin_en EN GND GND VDDL VDDL en_in sky130_fd_sc_hd__buf_2
xin_sel0 SEL0 GND GND VDDL VDDL sel0_in sky130_fd_sc_hd__buf_2
xin_sel1 SEL1 GND GND VDDL VDDL sel1_in sky130_fd_sc_hd__buf_2
xin_cmp CMP_OUT GND GND VDDL VDDL cmp_in sky130_fd_sc_hd__buf_2
xin_trim_load TRIM_LOAD GND GND VDDL VDDL trim_load_in sky130_fd_sc_hd__buf_2
xin_trim0 TRIM0 GND GND VDDL VDDL trim0_in sky130_fd_sc_hd__buf_2
xin_trim1 TRIM1 GND GND VDDL VDDL trim1_in sky130_fd_sc_hd__buf_2
xin_trim2 TRIM2 GND GND VDDL VDDL trim2_in sky130_fd_sc_hd__buf_2
xin_trim3 TRIM3 GND GND VDDL VDDL trim3_in sky130_fd_sc_hd__buf_2

* sense the inputs at half supply
ain [%vd(clk_in GND) %vd(en_in GND) %vd(sel0_in GND) %vd(sel1_in GND) %vd(cmp_in GND)
+ %vd(trim_load_in GND) %vd(trim0_in GND) %vd(trim1_in GND) %vd(trim2_in GND) %vd(trim3_in GND)]
+ [d_clk d_en d_sel0 d_sel1 d_cmp d_trim_load d_trim0 d_trim1 d_trim2 d_trim3] cosim_in

* Icarus runs the RTL
* Vectors enter and leave MSB first, in the order of the module's ports.
alogic [d_clk d_en d_sel1 d_sel0 d_cmp d_trim_load d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0 d_dac3 d_dac2 d_dac1 d_dac0 d_rep_en d_cmp_en d_cal_done]
+ cosim_logic

* drive the outputs between GND and VDDL
aout [d_ch_en0 d_ch_en1 d_ch_en2 d_ch_en3 d_dac0 d_dac1 d_dac2 d_dac3 d_rep_en d_cmp_en d_cal_done]
+ [%vd(ch_en0_out GND) %vd(ch_en1_out GND) %vd(ch_en2_out GND) %vd(ch_en3_out GND)
+ %vd(dac0_out GND) %vd(dac1_out GND) %vd(dac2_out GND) %vd(dac3_out GND)
+ %vd(rep_en_out GND) %vd(cmp_en_out GND) %vd(cal_done_out GND)] cosim_out

* output cells
xout_ch_en0 ch_en0_out GND GND VDDL VDDL CH_EN0 sky130_fd_sc_hd__buf_2
xout_ch_en1 ch_en1_out GND GND VDDL VDDL CH_EN1 sky130_fd_sc_hd__buf_2
xout_ch_en2 ch_en2_out GND GND VDDL VDDL CH_EN2 sky130_fd_sc_hd__buf_2
xout_ch_en3 ch_en3_out GND GND VDDL VDDL CH_EN3 sky130_fd_sc_hd__buf_2
xout_dac0 dac0_out GND GND VDDL VDDL DAC0 sky130_fd_sc_hd__buf_2
xout_dac1 dac1_out GND GND VDDL VDDL DAC1 sky130_fd_sc_hd__buf_2
xout_dac2 dac2_out GND GND VDDL VDDL DAC2 sky130_fd_sc_hd__buf_2
xout_dac3 dac3_out GND GND VDDL VDDL DAC3 sky130_fd_sc_hd__buf_2
xout_rep_en rep_en_out GND GND VDDL VDDL REP_EN sky130_fd_sc_hd__buf_2
xout_cmp_en cmp_en_out GND GND VDDL VDDL CMP_EN sky130_fd_sc_hd__buf_2
xout_cal_done cal_done_out GND GND VDDL VDDL CAL_DONE sky130_fd_sc_hd__buf_2

.model cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model cosim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trugate_ctrl.vvp"] delay=500p
.model cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

.ends trugate_ctrl_cosim
