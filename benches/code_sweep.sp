* trugate_mux calibration range: replica V_GS at every DAC code
.include ../spice/replica.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

vdl VDDL 0 {vdd}
vdh VDDH 0 {vddh}
vsh VSSH 0 {vssh}
ibs VDDL IBIAS {ibias}

* The replica is enabled at 2 us and the code steps up every 12 us from 4 us
ven EN_SRC 0 pwl(0 0 2u 0 2.001u {vdd})
xben EN_SRC 0 0 VDDL VDDL REP_EN sky130_fd_sc_hd__buf_2
vd0 D0_SRC 0 pulse(0 {vdd} 16u 1n 1n 12u 24u)
xbd0 D0_SRC 0 0 VDDL VDDL DAC0 sky130_fd_sc_hd__buf_2
vd1 D1_SRC 0 pulse(0 {vdd} 28u 1n 1n 24u 48u)
xbd1 D1_SRC 0 0 VDDL VDDL DAC1 sky130_fd_sc_hd__buf_2
vd2 D2_SRC 0 pulse(0 {vdd} 52u 1n 1n 48u 96u)
xbd2 D2_SRC 0 0 VDDL VDDL DAC2 sky130_fd_sc_hd__buf_2
vd3 D3_SRC 0 pulse(0 {vdd} 100u 1n 1n 96u 192u)
xbd3 D3_SRC 0 0 VDDL VDDL DAC3 sky130_fd_sc_hd__buf_2

xbias IBIAS NUNIT NCMP PCAS VDDH VDDL 0 bias_gen
xdac DAC0 DAC1 DAC2 DAC3 NUNIT PHOLD NHOLD VDDH VSSH VDDL 0 hold_dac
xrep REP_EN GREP PCAS NHOLD PHOLD VDDL VDDH VSSH 0 replica
* The comparator's input as the replica's load, disabled
xcmp VREF GREP 0 NCMP CMP_OUT VDDH VDDL 0 comparator
vrf VREF 0 {vref}
xbout CMP_OUT 0 0 VDDL VDDL CMP_BUF sky130_fd_sc_hd__buf_2
cbo CMP_BUF 0 5f

.control
save GREP
tran 5n 196u 0 20n
meas tran vgs_code0 find v(grep) at=15.9u
meas tran vgs_code1 find v(grep) at=27.9u
meas tran vgs_code2 find v(grep) at=39.9u
meas tran vgs_code3 find v(grep) at=51.9u
meas tran vgs_code4 find v(grep) at=63.9u
meas tran vgs_code5 find v(grep) at=75.9u
meas tran vgs_code6 find v(grep) at=87.9u
meas tran vgs_code7 find v(grep) at=99.9u
meas tran vgs_code8 find v(grep) at=111.9u
meas tran vgs_code9 find v(grep) at=123.9u
meas tran vgs_code10 find v(grep) at=135.9u
meas tran vgs_code11 find v(grep) at=147.9u
meas tran vgs_code12 find v(grep) at=159.9u
meas tran vgs_code13 find v(grep) at=171.9u
meas tran vgs_code14 find v(grep) at=183.9u
meas tran vgs_code15 find v(grep) at=195.9u
.endc
