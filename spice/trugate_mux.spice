* trugate_mux

.subckt trugate_mux TAP0 TAP1 TAP2 TAP3 OUT VREF IBIAS CH_EN0 CH_EN1 CH_EN2 CH_EN3 DAC0 DAC1 DAC2 DAC3
+ REP_EN CMP_EN CMP_OUT VDDH_CH0 VDDH_CH1 VDDH_CH2 VDDH_CH3 VDDH VSSH VDDL GND

* Four channels, each on its own high supply
xch0 TAP0 OUT CH_EN0 PCAS NHOLD PHOLD VDDL VDDH_CH0 VSSH GND channel
xch1 TAP1 OUT CH_EN1 PCAS NHOLD PHOLD VDDL VDDH_CH1 VSSH GND channel
xch2 TAP2 OUT CH_EN2 PCAS NHOLD PHOLD VDDL VDDH_CH2 VSSH GND channel
xch3 TAP3 OUT CH_EN3 PCAS NHOLD PHOLD VDDL VDDH_CH3 VSSH GND channel

* Shared bias and calibration
xbias IBIAS NUNIT NCMP PCAS VDDH VDDL GND bias_gen
xdac DAC0 DAC1 DAC2 DAC3 NUNIT PHOLD NHOLD VDDH VSSH VDDL GND hold_dac
xrep REP_EN GREP PCAS NHOLD PHOLD VDDL VDDH VSSH GND replica
xcmp VREF GREP CMP_EN NCMP CMP_OUT VDDH VDDL GND comparator

* Estimated wire loads of the shared lines
cw_out OUT GND 40f
cw_phold PHOLD VDDH 20f
cw_nhold NHOLD VSSH 20f
cw_pcas PCAS VDDH 20f
.ends trugate_mux
