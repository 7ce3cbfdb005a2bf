* trugate_mux replica re-enable: GREP after a calibration, 500 us disabled, and a second enable
.include ../spice/replica.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

vdl VDDL 0 {vdd}
vdh VDDH 0 {vddh}
vsh VSSH 0 {vssh}
ibs VDDL IBIAS {ibias}

* Replica on from 2 to 22 us at the largest code, off for 500 us, then on again
ven EN_SRC 0 pwl(0 0 2u 0 2.001u {vdd} 22u {vdd} 22.001u 0 522u 0 522.001u {vdd})
xben EN_SRC 0 0 VDDL VDDL REP_EN sky130_fd_sc_hd__buf_2
xbd0 VDDL 0 0 VDDL VDDL DAC0 sky130_fd_sc_hd__buf_2
xbd1 VDDL 0 0 VDDL VDDL DAC1 sky130_fd_sc_hd__buf_2
xbd2 VDDL 0 0 VDDL VDDL DAC2 sky130_fd_sc_hd__buf_2
xbd3 VDDL 0 0 VDDL VDDL DAC3 sky130_fd_sc_hd__buf_2

xbias IBIAS NUNIT NCMP PCAS VDDH VDDL 0 bias_gen
xdac DAC0 DAC1 DAC2 DAC3 NUNIT PHOLD NHOLD VDDH VSSH VDDL 0 hold_dac
xrep REP_EN GREP PCAS NHOLD PHOLD VDDL VDDH VSSH 0 replica
* The comparator's input as the replica's load, enabled with the replica
xcmp VREF GREP REP_EN NCMP CMP_OUT VDDH VDDL 0 comparator
vrf VREF 0 {vref}
xbout CMP_OUT 0 0 VDDL VDDL CMP_BUF sky130_fd_sc_hd__buf_2
cbo CMP_BUF 0 5f

.control
save GREP
tran 10n 545u 0 50n
meas tran grep_first_v find v(grep) at=21.9u
meas tran grep_off_v find v(grep) at=521.9u
meas tran grep_peak_v max v(grep) from=0 to=545u
meas tran grep_second_v find v(grep) at=544u
.endc
