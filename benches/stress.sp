* trugate_mux stress bench: channel 0 switched at 0 and 4 V in, and OUT swung 4 V by channel 1 while channel 0 is off
.include mux_setup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

xmux TAP0 TAP1 OUT VREF IBIAS CH_EN0 CH_EN1 DAC0 DAC1 DAC2 DAC3 REP_EN CMP_EN CMP_OUT
+ VDDH_SRC VDDH_SRC VDDH VSSH VDDL 0 trugate_two

* Tap 0 at 0 V, then 4 V from 72 us; tap 1 steps 0 to 4 V and back while channel 1 holds OUT; both behind 10 kohm
vt0 TS0 0 pwl(0 0 72u 0 72.1u 4)
rt0 TS0 TAP0 10k
vt1 TS1 0 pwl(0 0 69u 0 69.1u 4 70u 4 70.1u 0 78u 0 78.1u 4 79u 4 79.1u 0)
rt1 TS1 TAP1 10k
cadc OUT 0 5p

* Channel 0 at 64.5 us (0 V in), channel 1 at 67.5 us, channel 0 at 73.5 us (4 V in), channel 1 at 76.5 us
vs0 SEL0_SRC 0 pwl(0 0 67u 0 67.001u {vdd} 73u {vdd} 73.001u 0 76u 0 76.001u {vdd})
vs1 SEL1_SRC 0 0
