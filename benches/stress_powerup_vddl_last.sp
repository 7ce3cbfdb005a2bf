* trugate_mux stress bench: power-up with VDDL last
.include stress_powerup.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 vref=3.0 ibias=1u

* VDDH, VSSH and VREF in 10 us, IBIAS at 20 us, then VDDL from 30 to 40 us
vdh VDDH 0 pwl(0 0 10u {vddh})
vsh VSSH 0 pwl(0 0 10u {vssh})
vrf VREF_SRC 0 pwl(0 0 10u {vref})
ibs 0 IBIAS pwl(0 0 20u 0 21u {ibias})
vdl VDDL 0 pwl(0 0 30u 0 40u {vdd})
