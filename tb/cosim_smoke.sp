trugate_ctrl co-simulation smoke test

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/trugate_ctrl_cosim.spice

.param vdd=1.8
.temp 27

* supply
vddl vddl 0 {vdd}

* clock, 1 MHz with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 100

* enable at 2 us
ven en_source 0 pwl(0 0 2u 0 2.001u {vdd})
ren en_source en 1k

* channel 0 after calibration, then channel 2
vsel0 sel0_source 0 0
vsel1 sel1_source 0 pwl(0 0 65.2u 0 65.201u {vdd})
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k

* Drive the comparator so that the bit decisions at 21.5, 35.5, 49.5 and
* 63.5 us read 1, 0, 1, 0 (code 10). Each reads the input of 2 us earlier.
vcmp cmp_source 0 pwl(0 0 10u 0 10.001u {vdd} 26u {vdd} 26.001u 0 41u 0 41.001u {vdd} 55u {vdd} 55.001u 0)
rcmp cmp_source cmp_out 1k

xctrl clk en sel0 sel1 cmp_out 0 0 0 0 0 ch_en0 ch_en1 ch_en2 ch_en3 dac0 dac1 dac2 dac3 rep_en cmp_en cal_done
+ vddl 0 trugate_ctrl_cosim

* loads
cch_en0 ch_en0 0 20f
cch_en1 ch_en1 0 20f
cch_en2 ch_en2 0 20f
cch_en3 ch_en3 0 20f
cdac0 dac0 0 20f
cdac1 dac1 0 20f
cdac2 dac2 0 20f
cdac3 dac3 0 20f
crep_en rep_en 0 20f
ccmp_en cmp_en 0 20f
ccal_done cal_done 0 20f

.control
set num_threads=1
save clk en cmp_out ch_en0 ch_en1 ch_en2 ch_en3 dac0 dac1 dac2 dac3 rep_en cmp_en cal_done
tran 2n 70u 0 10n

* read the code and the event times
meas tran rep_on when v(rep_en)=0.9 rise=1
meas tran done when v(cal_done)=0.9 rise=1
meas tran rep_off when v(rep_en)=0.9 fall=1
meas tran ch0_on when v(ch_en0)=0.9 rise=1
meas tran ch0_off when v(ch_en0)=0.9 fall=1
meas tran ch2_on when v(ch_en2)=0.9 rise=1
meas tran bit0 find v(dac0) at=69u
meas tran bit1 find v(dac1) at=69u
meas tran bit2 find v(dac2) at=69u
meas tran bit3 find v(dac3) at=69u

* report
let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9) + 8 * (bit3 gt 0.9)
let cal_done_us = done * 1e6
let rep_en_us = rep_on * 1e6
let rep_off_us = rep_off * 1e6
let ch0_on_us = ch0_on * 1e6
let bbm_ns = (ch2_on - ch0_off) * 1e9
print code cal_done_us rep_en_us rep_off_us ch0_on_us bbm_ns
.endc

.end
