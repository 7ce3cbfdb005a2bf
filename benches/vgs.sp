* trugate_mux gate-drive bench: channel 0 turned on at 0, 2 and 4 V in, with OUT near IN and far from it
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Relax the relative tolerance for a shorter run: at tt, 1e-3 moved V_GS by under 1 mV and its peak by
* 2 mV against 1e-4
.options reltol=1e-3

xmux TAP0 OUT VREF IBIAS CH_EN0 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT VDDH_SRC VDDH VSSH VDDL 0 trugate_one

* Tap 0 behind 10 kohm, stepped only while channel 0 is off; OUT holds its level on the ADC capacitor
vt0 TS0 0 pwl(0 0 86u 0 86.1u 4 112u 4 112.1u 0 116u 0 116.1u 2)
rt0 TS0 TAP0 10k
cadc OUT 0 5p

* Channel 0 on at 65 us (0 V in, OUT 0 V), 87 us (4 V in, OUT 0 V), 109 us (4 V in, OUT 4 V),
* 113 us (0 V in, OUT 4 V) and 117 us (2 V in, OUT 0 V); a select of channel 1, which is not placed,
* turns it off between
vs0 SEL0_SRC 0 pwl(0 0 85u 0 85.001u {vdd} 86u {vdd} 86.001u 0 107u 0 107.001u {vdd} 108u {vdd} 108.001u 0
+ 111u 0 111.001u {vdd} 112u {vdd} 112.001u 0 115u 0 115.001u {vdd} 116u {vdd} 116.001u 0 137u 0 137.001u {vdd})
vs1 SEL1_SRC 0 0

.control
save CAL_DONE DAC0 DAC1 DAC2 DAC3 CH_EN0 xmux.xch0.sh vt0#branch xmux.xch0.xswitch.g xmux.xch0.xswitch.s
tran 2n 138.5u 0 50n
meas tran cal_done_us when v(cal_done)=0.8 rise=1
let cal_end_us = cal_done_us*1e6
meas tran code_b0 find v(dac0) at=64u
meas tran code_b1 find v(dac1) at=64u
meas tran code_b2 find v(dac2) at=64u
meas tran code_b3 find v(dac3) at=64u
let code = (code_b0 gt 0.8) + 2*(code_b1 gt 0.8) + 4*(code_b2 gt 0.8) + 8*(code_b3 gt 0.8)
print cal_end_us code
let vgs = v(xmux.xch0.xswitch.g)-v(xmux.xch0.xswitch.s)

* Settled 20.4 us after each long turn-on, with the drift over the last 5 us
meas tran vgs_0v_v find vgs at=85.4u
meas tran vgs_0v_early find vgs at=80.4u
meas tran vgs_4v_v find vgs at=107.4u
meas tran vgs_4v_early find vgs at=102.4u
meas tran vgs_2v_v find vgs at=137.4u
meas tran vgs_2v_early find vgs at=132.4u
let vgs_0v_drift_mv_us = (vgs_0v_v-vgs_0v_early)*1e3/5
let vgs_4v_drift_mv_us = (vgs_4v_v-vgs_4v_early)*1e3/5
let vgs_2v_drift_mv_us = (vgs_2v_v-vgs_2v_early)*1e3/5
let vgs_min_v = min(min(vgs_0v_v, vgs_2v_v), vgs_4v_v)
let vgs_spread_mv = (max(max(vgs_0v_v, vgs_2v_v), vgs_4v_v)-vgs_min_v)*1e3
print vgs_0v_drift_mv_us vgs_4v_drift_mv_us vgs_2v_drift_mv_us vgs_min_v vgs_spread_mv

* Distance from the settled level 2 us after each long turn-on
meas tran on_0v_s when v(ch_en0)=0.9 rise=1
meas tran on_4v_s when v(ch_en0)=0.9 rise=2
meas tran on_2v_s when v(ch_en0)=0.9 rise=5
let at_0v = on_0v_s+2e-6
let at_4v = on_4v_s+2e-6
let at_2v = on_2v_s+2e-6
meas tran vgs_0v_2us find vgs at=$&at_0v
meas tran vgs_4v_2us find vgs at=$&at_4v
meas tran vgs_2v_2us find vgs at=$&at_2v
let vgs_2us_dev_mv = 1e3*max(max(abs(vgs_0v_2us-vgs_0v_v), abs(vgs_4v_2us-vgs_4v_v)), abs(vgs_2v_2us-vgs_2v_v))
print vgs_2us_dev_mv

* Charge drawn from the tap while the shunt still holds S, from CH_EN0 to SH, with IN and OUT at 4 V
meas tran on_both_s when v(ch_en0)=0.9 rise=3
meas tran sh_release_s when v(xmux.xch0.sh)=0.9 fall=1 td=$&on_both_s
let overlap_ns = (sh_release_s-on_both_s)*1e9
meas tran q_tap integ vt0#branch from=$&on_both_s to=$&sh_release_s
let overlap_charge_pc = abs(q_tap)*1e12
print overlap_ns overlap_charge_pc

* Peak and least over every edge from the first select on
meas tran vgs_peak_v max vgs from=64u to=138.5u
meas tran vgs_low_v min vgs from=64u to=138.5u

* Write V_GS for the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata vgs_trace.txt vgs
.endc
