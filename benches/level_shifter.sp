* level_shifter sequencing, edges and idle current
.param vdd=1.8 vddh=8.0 vssh=-1.5

* Supply the block and bias PCAS through the bias line's impedance
vdl VDDL 0 {vdd}
vdh VDDH 0 {vddh}
vsh VSSH 0 {vssh}
vpc pcas_src 0 {vddh-4}
rpc pcas_src PCAS 1meg

* Cycle EN twice and hold each state of the second cycle for 50 us
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 56u {vdd} 56.001u 0)
ren en_src EN 1k

xls EN SH ON ON_N OFF_N OFF PCAS VDDL VDDH VSSH 0 SNS level_shifter

* Stand in for the switch's V_GS sense, which pulls SNS to its S (held at GND) once the pair conducts;
* here it conducts as soon as ON rises, so SH falls at its earliest
xsns SNS ON 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load each output with the gates it drives
csh SH 0 40f
con ON VSSH 50f
conn ON_N VSSH 30f
coffn OFF_N VDDH 50f
coff OFF VDDH 30f

.control
set num_threads=1
option reltol=1e-4 abstol=1e-15
save EN SH ON ON_N OFF_N OFF VDDL VDDH VSSH vdl#branch vdh#branch vsh#branch
tran 0.1n 106u 0 2n

* Read the rails and the settled low levels
meas tran v_dl find v(VDDL) at=5.9u
meas tran v_dh find v(VDDH) at=5.9u
meas tran v_sh find v(VSSH) at=5.9u
meas tran off_n_lo find v(OFF_N) at=5.9u
meas tran off_lo find v(OFF) at=55.9u
let off_n_low_v = v_dh - off_n_lo
let off_low_v = v_dh - off_lo

* Set the 50 % and 10-90 % thresholds of each swing
let t_sh = v_dl/2
let t_on = (v_dl + v_sh)/2
let t_offn = (v_dh + off_n_lo)/2
let on10 = v_sh + 0.1*(v_dl - v_sh)
let on90 = v_sh + 0.9*(v_dl - v_sh)
let offn10 = off_n_lo + 0.1*off_n_low_v
let offn90 = off_n_lo + 0.9*off_n_low_v

* Time the turn-on at 6 us
meas tran en_r when v(EN)=$&t_sh rise=1 td=5.9u
meas tran sh_f when v(SH)=$&t_sh fall=1 td=5.9u
meas tran offn_r when v(OFF_N)=$&t_offn rise=1 td=5.9u
meas tran on_r when v(ON)=$&t_on rise=1 td=5.9u
meas tran on_r10 when v(ON)=$&on10 rise=1 td=5.9u
meas tran on_r90 when v(ON)=$&on90 rise=1 td=5.9u
meas tran offn_r10 when v(OFF_N)=$&offn10 rise=1 td=5.9u
meas tran offn_r90 when v(OFF_N)=$&offn90 rise=1 td=5.9u

* Time the turn-off at 56 us
meas tran on_f when v(ON)=$&t_on fall=1 td=55.9u
meas tran offn_f when v(OFF_N)=$&t_offn fall=1 td=55.9u
meas tran sh_r when v(SH)=$&t_sh rise=1 td=55.9u
meas tran on_f90 when v(ON)=$&on90 fall=1 td=55.9u
meas tran on_f10 when v(ON)=$&on10 fall=1 td=55.9u
meas tran offn_f90 when v(OFF_N)=$&offn90 fall=1 td=55.9u
meas tran offn_f10 when v(OFF_N)=$&offn10 fall=1 td=55.9u

* Average the supply currents late in each state, after the low levels have settled
meas tran i_dl_on avg i(vdl) from=50u to=55.9u
meas tran i_dh_on avg i(vdh) from=50u to=55.9u
meas tran i_sh_on avg i(vsh) from=50u to=55.9u
meas tran i_dl_off avg i(vdl) from=100u to=105.9u
meas tran i_dh_off avg i(vdh) from=100u to=105.9u
meas tran i_sh_off avg i(vsh) from=100u to=105.9u

* Find the deepest OFF_N and OFF over the whole run, edges included
let off_n_drop_max_v = vecmax(v(VDDH) - v(OFF_N))
let off_drop_max_v = vecmax(v(VDDH) - v(OFF))

let t_sh_off_n_ns = (offn_r - sh_f)*1e9
let t_off_n_on_ns = (on_r - offn_r)*1e9
let t_on_off_n_ns = (offn_f - on_f)*1e9
let t_off_n_sh_ns = (sh_r - offn_f)*1e9
let t_en_on_ns = (on_r - en_r)*1e9
let on_rise_ns = (on_r90 - on_r10)*1e9
let on_fall_ns = (on_f10 - on_f90)*1e9
let off_n_rise_ns = (offn_r90 - offn_r10)*1e9
let off_n_fall_ns = (offn_f10 - offn_f90)*1e9
let idd_vddl_on_na = abs(i_dl_on)*1e9
let idd_vddh_on_na = abs(i_dh_on)*1e9
let idd_vssh_on_na = abs(i_sh_on)*1e9
let idd_vddl_off_na = abs(i_dl_off)*1e9
let idd_vddh_off_na = abs(i_dh_off)*1e9
let idd_vssh_off_na = abs(i_sh_off)*1e9

print t_sh_off_n_ns t_off_n_on_ns t_on_off_n_ns t_off_n_sh_ns t_en_on_ns
print on_rise_ns on_fall_ns off_n_rise_ns off_n_fall_ns
print off_n_low_v off_low_v off_n_drop_max_v off_drop_max_v
print idd_vddl_on_na idd_vddh_on_na idd_vssh_on_na
print idd_vddl_off_na idd_vddh_off_na idd_vssh_off_na
.endc
.end
