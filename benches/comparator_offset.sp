* comparator offset bench

.param vdd=1.8 vddh=8.0 vref=3.0
.param span=0.05 rsrc=100k

* supplies
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}

* derive NCMP from a unit diode at 100 nA
ibias vddh ncmp 100n
xdiode ncmp ncmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* enable through a logic buffer
ven en_in 0 pwl(0 0 1u 0 1.002u {vdd})
xbuf_en en_in 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* ramp INN slowly up and back down across INP, 2 mV/us
vinp inp_s 0 {vref}
rinp inp_s inp 1k
vinn inn_s 0 pwl(0 {vref-span} 5u {vref-span} 55u {vref+span} 60u {vref+span} 110u {vref-span})
rinn inn_s inn {rsrc}
cinn inn 0 60f

xcmp inp inn en ncmp out vddh vddl 0 comparator
xbuf_out out 0 0 vddl vddl out_buf sky130_fd_sc_hd__buf_2
cout out_buf 0 5f

.control
set num_threads=1
save v(out) v(inn) v(inp) v(vddl)
tran 5n 110u
let half = v(vddl)/2

* find the trip point on each ramp; their mean cancels the decision delay
meas tran t_fall when v(out)=half fall=1 td=5u
meas tran t_rise when v(out)=half rise=1 td=60u
meas tran v_fall find v(inn) at=t_fall
meas tran v_rise find v(inn) at=t_rise
meas tran v_ref find v(inp) at=t_fall
let offset_mv = ((v_fall + v_rise)/2 - v_ref)*1e3
let hysteresis_mv = (v_fall - v_rise)*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
