* analog_switch block bench: turn-on and on-resistance at the fixed hold code 8
.include ../spice/channel.spice
.param vdd=1.8 vddh=8.0 vssh=-1.5 ibias=1u

* Supplies and bias
vdl VDDL 0 {vdd}
vdh VDDH 0 {vddh}
vsh VSSH 0 {vssh}
ibs VDDL IBIAS {ibias}

* Hold current at code 8, with the DAC's bits tied
xbias IBIAS NUNIT NCMP PCAS VDDH VDDL 0 bias_gen
xdac 0 0 0 VDDL NUNIT PHOLD NHOLD VDDH VSSH VDDL 0 hold_dac

* Enable as from a logic output, a 2 ns edge behind 1 kohm, at 2 us
ven EN_SRC 0 pwl(0 0 2u 0 2.002u {vdd})
ren EN_SRC EN 1k

* The channel: its level shifter and the drawn switch
xch IN OUT EN PCAS NHOLD PHOLD VDDL VDDH VSSH 0 channel

* Tap at 2 V behind 10 kohm, and the ADC's sampling capacitor
vtap TAP 0 2
rtap TAP IN 10k
cadc OUT 0 5p

* Test current out of OUT, ramped in from 20 us to 21 us. At this code V_GS goes on rising for about
* 15 us after the enable, so the current waits for it.
itest OUT 0 pwl(0 0 20u 0 21u 20u)

.control
save EN IN OUT xch.xswitch.g xch.xswitch.s
tran 1n 25u 0 5n

* Turn-on, from the enable's edge to OUT at 90 % of the tap
meas tran en_rise when v(en)=0.8 rise=1
meas tran out_90 when v(out)=1.8 rise=1
let t_on_ns = (out_90 - en_rise)*1e9

* On-resistance from the change of the drop when the test current is on
let drop = v(in)-v(out)
meas tran drop_idle find drop at=19.9u
meas tran drop_test find drop at=25u
let ron_ohm = (drop_test - drop_idle)/20u
let vgs = v(xch.xswitch.g)-v(xch.xswitch.s)
meas tran vgs_v find vgs at=25u
print t_on_ns ron_ohm vgs_v
.endc
.end
