* Two channels at a fixed hold code: edges, gate tail and settling without calibration
.include ../spice/channel.spice
.include ../spice/analog_switch.spice
.include ../spice/replica.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u code=9

* Supplies and bias
vdl VDDL 0 {vdd}
vdh VDDH 0 {vddh}
vsh VSSH 0 {vssh}
ibs VDDL IBIAS {ibias}

* Hold code from its bits, through kit buffers
vd0 D0_SRC 0 {vdd*(code - 2*floor(code/2))}
vd1 D1_SRC 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 D2_SRC 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 D3_SRC 0 {vdd*floor(code/8)}
xbd0 D0_SRC 0 0 VDDL VDDL DAC0 sky130_fd_sc_hd__buf_2
xbd1 D1_SRC 0 0 VDDL VDDL DAC1 sky130_fd_sc_hd__buf_2
xbd2 D2_SRC 0 0 VDDL VDDL DAC2 sky130_fd_sc_hd__buf_2
xbd3 D3_SRC 0 0 VDDL VDDL DAC3 sky130_fd_sc_hd__buf_2

xbias IBIAS NUNIT NCMP PCAS VDDH VDDL 0 bias_gen
xdac DAC0 DAC1 DAC2 DAC3 NUNIT PHOLD NHOLD VDDH VSSH VDDL 0 hold_dac

* Replica on from 2 us, with the comparator's input as its load
ven REN_SRC 0 pwl(0 0 2u 0 2.001u {vdd})
xben REN_SRC 0 0 VDDL VDDL REP_EN sky130_fd_sc_hd__buf_2
xrep REP_EN GREP PCAS NHOLD PHOLD VDDL VDDH VSSH 0 replica
xcmp VREF GREP 0 NCMP CMP_OUT VDDH VDDL 0 comparator
vrf VREF 0 {vref}

* Taps behind 10 kohm: channel 0 at 0 V, then 2 V from 70 us; channel 1 at 4 V
vt0 TS0 0 pwl(0 0 70u 0 70.1u 2)
rt0 TS0 TAP0 10k
vt1 TS1 0 4
rt1 TS1 TAP1 10k
cadc OUT 0 5p
cw_out OUT 0 40f

* Selects: 1 at 4 us, 0 at 24.5 us, 1 at 44.5 us, 0 at 64.5 us, 1 at 84.5 us, each after a 0.5 us gap
vc0 C0_SRC 0 pwl(0 0 24.5u 0 24.501u {vdd} 44u {vdd} 44.001u 0 64.5u 0 64.501u {vdd} 84u {vdd} 84.001u 0)
vc1 C1_SRC 0 pwl(0 0 4u 0 4.001u {vdd} 24u {vdd} 24.001u 0 44.5u 0 44.501u {vdd} 64u {vdd} 64.001u 0 84.5u 0 84.501u {vdd})
xbc0 C0_SRC 0 0 VDDL VDDL CH_EN0 sky130_fd_sc_hd__buf_2
xbc1 C1_SRC 0 0 VDDL VDDL CH_EN1 sky130_fd_sc_hd__buf_2
xch0 TAP0 OUT CH_EN0 PCAS NHOLD PHOLD VDDL VDDH VSSH 0 channel
xch1 TAP1 OUT CH_EN1 PCAS NHOLD PHOLD VDDL VDDH VSSH 0 channel

.control
save OUT TAP0 TAP1 GREP vdh#branch
+ xch0.xswitch.g xch0.xswitch.s xch1.xswitch.g xch1.xswitch.s
+ xch0.sh xch0.on xch0.off_n xch1.sh xch1.on xch1.off_n
tran 1n 104u 0 5n
let vgs0 = v(xch0.xswitch.g)-v(xch0.xswitch.s)
let vgs1 = v(xch1.xswitch.g)-v(xch1.xswitch.s)
meas tran grep_v find v(grep) at=23.9u
meas tran vgs1_4v find vgs1 at=23.9u
meas tran vgs0_0v find vgs0 at=43.9u
meas tran vgs0_2v find vgs0 at=83.9u
meas tran vgs1_4v_b find vgs1 at=63.9u
meas tran vgs0_peak max vgs0 from=20u to=104u
meas tran vgs1_peak max vgs1 from=2u to=104u
meas tran s0_min min v(xch0.xswitch.s) from=2u to=104u
meas tran s1_min min v(xch1.xswitch.s) from=2u to=104u
meas tran out_min min v(out) from=2u to=104u
meas tran err_0 find v(out) at=26u
meas tran err_1 find v(out) at=46u
meas tran err_0b find v(out) at=66u
meas tran err_1b find v(out) at=86u
let error_0v_mv = 1e3*err_0
let error_4v_mv = 1e3*(err_1 - 4)
let error_0v_again_mv = 1e3*err_0b
let error_4v_again_mv = 1e3*(err_1b - 4)
print error_0v_mv error_4v_mv error_0v_again_mv error_4v_again_mv
set filetype=binary
write driver.raw
.endc
