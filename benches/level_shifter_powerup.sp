* level_shifter power-up with EN low
.param vdd=1.8 vddh=8.0 vssh=-1.5

* Each SNS has a stand-in for the switch's V_GS sense, gated by ON

* Ramp VDDH and VSSH first, VDDL at 100 us and PCAS at 150 us
vdla VDDL_late 0 pwl(0 0 100u 0 110u {vdd})
vdha VDDH_late 0 pwl(0 0 10u {vddh})
vsha VSSH_late 0 pwl(0 0 10u {vssh})
vpca pcas_late 0 pwl(0 0 10u {vddh} 150u {vddh} 151u {vddh-4})
rpca pcas_late PCAS_late 1meg
vena en_late 0 pwl(0 0 200u 0 200.001u {vdd} 210u {vdd} 210.001u 0)
rena en_late EN_late 1k
xlate EN_late SH_late ON_late ON_N_late OFF_N_late OFF_late PCAS_late VDDL_late VDDH_late VSSH_late 0 SNS_late level_shifter
xsns_late SNS_late ON_late 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ramp VDDL first, then VDDH and VSSH from 20 us
vdlb VDDL_early 0 pwl(0 0 10u {vdd})
vdhb VDDH_early 0 pwl(0 0 20u 0 30u {vddh})
vshb VSSH_early 0 pwl(0 0 20u 0 30u {vssh})
vpcb pcas_early 0 pwl(0 0 20u 0 30u {vddh} 150u {vddh} 151u {vddh-4})
rpcb pcas_early PCAS_early 1meg
venb en_early 0 pwl(0 0 200u 0 200.001u {vdd} 210u {vdd} 210.001u 0)
renb en_early EN_early 1k
xearly EN_early SH_early ON_early ON_N_early OFF_N_early OFF_early PCAS_early VDDL_early VDDH_early VSSH_early 0 SNS_early level_shifter
xsns_early SNS_early ON_early 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Repeat the late ramp with VDDL and PCAS absent for 1.1 ms
vdlc VDDL_hold 0 pwl(0 0 1100u 0 1110u {vdd})
vdhc VDDH_hold 0 pwl(0 0 10u {vddh})
vshc VSSH_hold 0 pwl(0 0 10u {vssh})
vpcc pcas_hold 0 pwl(0 0 10u {vddh} 1150u {vddh} 1151u {vddh-4})
rpcc pcas_hold PCAS_hold 1meg
venc en_hold 0 pwl(0 0 1200u 0 1200.001u {vdd} 1210u {vdd} 1210.001u 0)
renc en_hold EN_hold 1k
xhold EN_hold SH_hold ON_hold ON_N_hold OFF_N_hold OFF_hold PCAS_hold VDDL_hold VDDH_hold VSSH_hold 0 SNS_hold level_shifter
xsns_hold SNS_hold ON_hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load each output with the gates it drives
csha SH_late 0 40f
cona ON_late VSSH_late 50f
conna ON_N_late VSSH_late 30f
coffna OFF_N_late VDDH_late 50f
coffa OFF_late VDDH_late 30f
cshb SH_early 0 40f
conb ON_early VSSH_early 50f
connb ON_N_early VSSH_early 30f
coffnb OFF_N_early VDDH_early 50f
coffb OFF_early VDDH_early 30f
cshc SH_hold 0 40f
conc ON_hold VSSH_hold 50f
connc ON_N_hold VSSH_hold 30f
coffnc OFF_N_hold VDDH_hold 50f
coffc OFF_hold VDDH_hold 30f

.control
set num_threads=1
option reltol=1e-4
save ON_late OFF_N_late OFF_late VDDH_late VSSH_late
+ ON_early OFF_N_early OFF_early VDDH_early VSSH_early
+ ON_hold OFF_N_hold OFF_hold VDDH_hold VSSH_hold
tran 10n 1220u 0 200n

* Mark the power-up window with EN low, the EN pulse and the return to off
let idle_late = time lt 199u
let idle_hold = time lt 1199u
let pulse_late = (time gt 205u) * (time lt 209u)
let pulse_hold = (time gt 1205u) * (time lt 1209u)
let after_late = (time gt 215u) * (time lt 219u)
let after_hold = (time gt 1215u) * (time lt 1219u)

* Check the late ramp
let above = v(ON_late) - v(VSSH_late)
let late_on_max_above_vssh_v = vecmax(above*idle_late - 100*(1 - idle_late))
let late_on_max_v = vecmax(v(ON_late)*idle_late - 100*(1 - idle_late))
let up = idle_late * (v(VDDH_late) gt 3)
let drop = v(VDDH_late) - v(OFF_N_late)
let late_off_n_min_below_vddh_v = vecmin(drop*up + 100*(1 - up))
let late_off_n_max_below_vddh_v = vecmax(drop*idle_late)
let late_off_max_below_vddh_v = vecmax((v(VDDH_late) - v(OFF_late))*idle_late)
let late_on_pulse_min_v = vecmin(above*pulse_late + 100*(1 - pulse_late))
let late_off_n_pulse_max_below_vddh_v = vecmax(drop*pulse_late)
let late_on_after_max_above_vssh_v = vecmax(above*after_late - 100*(1 - after_late))

* Check the early ramp
let idle_early = idle_late
let pulse_early = pulse_late
let after_early = after_late
let above = v(ON_early) - v(VSSH_early)
let early_on_max_above_vssh_v = vecmax(above*idle_early - 100*(1 - idle_early))
let early_on_max_v = vecmax(v(ON_early)*idle_early - 100*(1 - idle_early))
let up = idle_early * (v(VDDH_early) gt 3)
let drop = v(VDDH_early) - v(OFF_N_early)
let early_off_n_min_below_vddh_v = vecmin(drop*up + 100*(1 - up))
let early_off_n_max_below_vddh_v = vecmax(drop*idle_early)
let early_off_max_below_vddh_v = vecmax((v(VDDH_early) - v(OFF_early))*idle_early)
let early_on_pulse_min_v = vecmin(above*pulse_early + 100*(1 - pulse_early))
let early_off_n_pulse_max_below_vddh_v = vecmax(drop*pulse_early)
let early_on_after_max_above_vssh_v = vecmax(above*after_early - 100*(1 - after_early))

* Check the long hold
let above = v(ON_hold) - v(VSSH_hold)
let hold_on_max_above_vssh_v = vecmax(above*idle_hold - 100*(1 - idle_hold))
let hold_on_max_v = vecmax(v(ON_hold)*idle_hold - 100*(1 - idle_hold))
let up = idle_hold * (v(VDDH_hold) gt 3)
let drop = v(VDDH_hold) - v(OFF_N_hold)
let hold_off_n_min_below_vddh_v = vecmin(drop*up + 100*(1 - up))
let hold_off_n_max_below_vddh_v = vecmax(drop*idle_hold)
let hold_off_max_below_vddh_v = vecmax((v(VDDH_hold) - v(OFF_hold))*idle_hold)
let hold_on_pulse_min_v = vecmin(above*pulse_hold + 100*(1 - pulse_hold))
let hold_off_n_pulse_max_below_vddh_v = vecmax(drop*pulse_hold)
let hold_on_after_max_above_vssh_v = vecmax(above*after_hold - 100*(1 - after_hold))

* Take the worst case of the three
let on_max_above_vssh_v = max(max(late_on_max_above_vssh_v, early_on_max_above_vssh_v), hold_on_max_above_vssh_v)
let on_max_v = max(max(late_on_max_v, early_on_max_v), hold_on_max_v)
let off_n_min_below_vddh_v = min(min(late_off_n_min_below_vddh_v, early_off_n_min_below_vddh_v), hold_off_n_min_below_vddh_v)
let off_n_max_below_vddh_v = max(max(late_off_n_max_below_vddh_v, early_off_n_max_below_vddh_v), hold_off_n_max_below_vddh_v)
let off_max_below_vddh_v = max(max(late_off_max_below_vddh_v, early_off_max_below_vddh_v), hold_off_max_below_vddh_v)
let on_pulse_min_v = min(min(late_on_pulse_min_v, early_on_pulse_min_v), hold_on_pulse_min_v)
let off_n_pulse_max_below_vddh_v = max(max(late_off_n_pulse_max_below_vddh_v, early_off_n_pulse_max_below_vddh_v), hold_off_n_pulse_max_below_vddh_v)
let on_after_max_above_vssh_v = max(max(late_on_after_max_above_vssh_v, early_on_after_max_above_vssh_v), hold_on_after_max_above_vssh_v)

print late_on_max_above_vssh_v late_on_max_v late_off_n_min_below_vddh_v late_off_n_max_below_vddh_v late_off_max_below_vddh_v
print late_on_pulse_min_v late_off_n_pulse_max_below_vddh_v late_on_after_max_above_vssh_v
print early_on_max_above_vssh_v early_on_max_v early_off_n_min_below_vddh_v early_off_n_max_below_vddh_v early_off_max_below_vddh_v
print early_on_pulse_min_v early_off_n_pulse_max_below_vddh_v early_on_after_max_above_vssh_v
print hold_on_max_above_vssh_v hold_on_max_v hold_off_n_min_below_vddh_v hold_off_n_max_below_vddh_v hold_off_max_below_vddh_v
print hold_on_pulse_min_v hold_off_n_pulse_max_below_vddh_v hold_on_after_max_above_vssh_v
print on_max_above_vssh_v on_max_v off_n_min_below_vddh_v off_n_max_below_vddh_v off_max_below_vddh_v
print on_pulse_min_v off_n_pulse_max_below_vddh_v on_after_max_above_vssh_v
.endc
.end
