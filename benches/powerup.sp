* trugate_mux power-up bench: supplies ramped with the mux disabled, VDDL last and then VDDL first
.include mux_cells.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* Relax the relative tolerance for a shorter run: 1e-3 of a few volts is a few millivolts of V_GS,
* against a limit of 300 mV
.options reltol=1e-3

* First VDDH and VSSH in 10 us, IBIAS at 60 us and VDDL at 100 us; all off from 200 us;
* then VDDL at 260 us, VDDH and VSSH at 300 us and IBIAS at 340 us
vdl VDDL 0 pwl(0 0 100u 0 110u {vdd} 200u {vdd} 210u 0 260u 0 270u {vdd})
vdh VDDH 0 pwl(0 0 10u {vddh} 200u {vddh} 210u 0 300u 0 310u {vddh})
vsh VSSH 0 pwl(0 0 10u {vssh} 200u {vssh} 210u 0 300u 0 310u {vssh})
vrf VREF 0 pwl(0 0 10u {vref} 200u {vref} 210u 0 300u 0 310u {vref})
ibs 0 IBIAS pwl(0 0 60u 0 61u {ibias} 200u {ibias} 201u 0 340u 0 341u {ibias})

* Channel 0's tap at 4 V, and the ADC capacitor. One channel stands for the four, which are identical
* and all off; the replica and the shared blocks are those of the whole mux.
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

.control
save xmux.xch0.xswitch.g xmux.xch0.xswitch.s xmux.grep xmux.xrep.srep
tran 10n 400u 0 200n
let vgs0 = v(xmux.xch0.xswitch.g)-v(xmux.xch0.xswitch.s)
let vrep = v(xmux.grep)-v(xmux.xrep.srep)
let highest = max(vgs0, vrep)
meas tran vgs_max_v max highest from=0 to=400u
meas tran vgs_max_vddl_last max highest from=0 to=200u
meas tran vgs_max_vddl_first max highest from=250u to=400u
linearize vgs0 vrep
set wr_singlescale
set wr_vecnames
wrdata powerup.txt vgs0 vrep
.endc
