* trugate_mux stress bench: a tracking wake with channel 0 on at 4 V in, and its step at a select edge
.include stress_loaded.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

xmux TAP0 OUT VREF IBIAS CH_EN0 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT VDDH_SRC VDDH VSSH VDDL 0 trugate_one

* EN at 2 us: the code is loaded at 3.5 us, channel 0 turns on at 5 us, and the replica wakes from 515.5
* to 533.5 us. Channel 1, which is not placed, is taken at 534.5 us, the select edge that applies the
* step, and channel 0 again at 536.5 us, so that it turns on at the new code at 537 us.
ven EN_SRC 0 pwl(0 0 2u 0 2.001u {vdd})
vs0 SEL0_SRC 0 pwl(0 0 534u 0 534.001u {vdd} 536u {vdd} 536.001u 0)
vs1 SEL1_SRC 0 0

* Tap 0 at 4 V behind 10 kohm, and the ADC capacitor
vt0 TS0 0 4
rt0 TS0 TAP0 10k
cadc OUT 0 5p
