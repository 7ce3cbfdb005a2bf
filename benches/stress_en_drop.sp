* trugate_mux stress bench: EN dropped while channel 0 is on at 4 V in
.include stress_loaded.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

xmux TAP0 TAP1 OUT VREF IBIAS CH_EN0 CH_EN1 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT
+ VDDH_SRC VDDH_SRC VDDH VSSH VDDL 0 trugate_two

* EN at 2 us, so the code is loaded at 3.5 us and channel 0 turns on at 5 us; EN falls at 8.2 us, which
* resets the logic, turns channel 0 off and sets the code to 0
ven EN_SRC 0 pwl(0 0 2u 0 2.001u {vdd} 8.2u {vdd} 8.201u 0)
vs0 SEL0_SRC 0 0
vs1 SEL1_SRC 0 0

* Tap 0 at 4 V and the idle tap 1 at 0 V, both behind 10 kohm
vt0 TS0 0 4
rt0 TS0 TAP0 10k
rt1 0 TAP1 10k
cadc OUT 0 5p
