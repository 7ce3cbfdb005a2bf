* trugate_mux tracking run: channel 0 from a loaded code found at the other end of the temperature range
.include mux_cells.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Supplies, reference and bias
vdl VDDL 0 {vdd}
vdh VDDH_SRC 0 {vddh}
vsh VSSH 0 {vssh}
vih VDDH_SRC VDDH 0
vrf VREF_SRC 0 {vref}
rrf VREF_SRC VREF 10k
ibs VDDL IBIAS {ibias}

* Clock with rising edges at n + 0.5 us; EN at 2 us, so the loaded code is applied at 3.5 us and the
* replica wakes at 515.5 us and every 512 us after
vclk CLK_SRC 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk CLK_SRC CLK 100
ven EN_SRC 0 pwl(0 0 2u 0 2.001u {vdd})
ren EN_SRC EN 1k

* Channel 0 is selected throughout, except for 2 us from 540 us and every 512 us after, when channel 1,
* which is not placed, is taken. Each of those select edges applies the step of the wake before it.
vs0 SEL0_SRC 0 pulse(0 {vdd} 540u 1n 1n 2u 512u)
rs0 SEL0_SRC SEL0 1k
rs1 0 SEL1 1k

* Load the code calibrated at the other end of the temperature range (code sweep, calibrated codes and
* range): below 30 C the code 14 of ss_hot, above it the code 8 of ss_cold
vtl TL_SRC 0 {vdd}
rtl TL_SRC TRIM_LOAD 1k
bcold COLD_SRC 0 v = temper < 30 ? {vdd} : 0
rtr0 0 TRIM0 1k
rtr1 COLD_SRC TRIM1 1k
rtr2 COLD_SRC TRIM2 1k
rtr3 TL_SRC TRIM3 1k

xctrl CLK EN SEL0 SEL1 CMP_OUT TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3 CH_EN0 CH_EN1 CH_EN2 CH_EN3
+ DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CAL_DONE VDDL 0 trugate_ctrl_cosim
ccal CAL_DONE 0 5f
xmux TAP0 OUT VREF IBIAS CH_EN0 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT VDDH_SRC VDDH VSSH VDDL 0 trugate_one

* Tap 0 at 4 V behind 10 kohm, and the ADC capacitor
vt0 TS0 0 4.0
rt0 TS0 TAP0 10k
cadc OUT 0 5p

.control
save CAL_DONE DAC0 DAC1 DAC2 DAC3 xmux.xch0.xswitch.g xmux.xch0.xswitch.s
let steps = 8
let stop = 516e-6 + 512e-6 * steps
tran 2n $&stop 0 50n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
let vgs = v(xmux.xch0.xswitch.g)-v(xmux.xch0.xswitch.s)
let bit = 0.8

* Per step: the applied code and V_GS just before the next wake, and the peak since channel 0 came on
let step = 0
let vgs_settled_min_v = 10
let vgs_peak_v = -10
while step <= steps
  let read = 515e-6 + 512e-6 * step
  let start = 4e-6
  if step gt 0
    let start = 536e-6 + 512e-6 * (step - 1)
  end
  meas tran b0 find v(dac0) at=$&read
  meas tran b1 find v(dac1) at=$&read
  meas tran b2 find v(dac2) at=$&read
  meas tran b3 find v(dac3) at=$&read
  meas tran settled find vgs at=$&read
  meas tran peak max vgs from=$&start to=$&read
  let code = (b0 gt bit) + 2*(b1 gt bit) + 4*(b2 gt bit) + 8*(b3 gt bit)
  echo step $&step code $&code settled_vgs_v $&settled peak_vgs_v $&peak
  if settled lt vgs_settled_min_v
    let vgs_settled_min_v = settled
  end
  if peak gt vgs_peak_v
    let vgs_peak_v = peak
  end
  let step = step + 1
end
let code_last = code
print cal_end_us code_last vgs_settled_min_v vgs_peak_v
.endc
