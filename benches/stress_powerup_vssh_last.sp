* trugate_mux stress bench: power-up with VSSH last, tap 0 at 4 V
.include stress_powerup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* VDDL, VDDH and VREF in 10 us and IBIAS at 20 us, while VSSH stays at GND; then VSSH from 30 to 40 us
vdl VDDL 0 pwl(0 0 10u {vdd})
vdh VDDH 0 pwl(0 0 10u {vddh})
vrf VREF_SRC 0 pwl(0 0 10u {vref})
ibs 0 IBIAS pwl(0 0 20u 0 21u {ibias})
vsh VSSH 0 pwl(0 0 30u 0 40u {vssh})
