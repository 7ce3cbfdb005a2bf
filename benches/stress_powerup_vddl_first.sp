* trugate_mux stress bench: power-up with VDDL first
.include stress_powerup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* VDDL in 10 us, VDDH, VSSH and VREF from 20 to 30 us, then IBIAS at 40 us
vdl VDDL 0 pwl(0 0 10u {vdd})
vdh VDDH 0 pwl(0 0 20u 0 30u {vddh})
vsh VSSH 0 pwl(0 0 20u 0 30u {vssh})
vrf VREF_SRC 0 pwl(0 0 20u 0 30u {vref})
ibs 0 IBIAS pwl(0 0 40u 0 41u {ibias})
