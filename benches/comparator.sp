* comparator design bench

.param vdd=1.8 vddh=8.0 vref=3.0
.param od=0.01 rsrc=100k

* supply VDDH through a current sense
vvddl vddl 0 {vdd}
vvddh vddh_s 0 {vddh}
vsense vddh_s vddh 0

* derive NCMP from a unit diode at 100 nA
ibias vddh_s ncmp 100n
xdiode ncmp ncmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* drive EN through a logic buffer
ven en_in 0 pwl(0 0 5u 0 5.002u {vdd} 50u {vdd} 50.002u 0 58u 0 58.002u {vdd} 62u {vdd} 62.002u 0)
xbuf_en en_in 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* hold INP at the reference, stepping it at 16 and 19 us and moving the common mode to 2.6 and 3.6 V
vinp inp_s 0 pwl(0 {vref} 16u {vref} 16.01u {vref-2*od} 19u {vref-2*od} 19.01u {vref} 22u {vref}
+ 28u 2.6 36u 2.6 42u 3.6 82u 3.6)
rinp inp_s inp 1k

* step INN across INP from a high-impedance source with the replica gate's capacitance
vinn inn_s 0 pwl(0 {vref-od} 10u {vref-od} 10.01u {vref+od} 13u {vref+od} 13.01u {vref-od} 22u {vref-od}
+ 28u {2.6-od} 30u {2.6-od} 30.01u {2.6+od} 33u {2.6+od} 33.01u {2.6-od} 36u {2.6-od}
+ 42u {3.6-od} 44u {3.6-od} 44.01u {3.6+od} 47u {3.6+od} 47.01u {3.6-od} 55u {3.6-od} 55.01u {3.6+od} 82u {3.6+od})
vkick inn_s inn_r 0
rinn inn_r inn {rsrc}
cinn inn 0 60f

* load OUT with the logic's input buffer
xcmp inp inn en ncmp out vddh vddl 0 comparator
xbuf_out out 0 0 vddl vddl out_buf sky130_fd_sc_hd__buf_2
cout out_buf 0 5f

.control
set num_threads=1
save v(en) v(out) v(vddl) i(vsense) i(vkick)
tran 2n 82u
let half = v(vddl)/2
let hv = v(vddl)[0]/2

* time the wake-up with INN below INP, where OUT must rise
meas tran ten_a when v(en)=half rise=1
meas tran tout_a when v(out)=half rise=1 td=5u
meas tran oend_a find v(out) at=9.9u
let t_wake_a = (tout_a - ten_a)*1e9
if oend_a < hv
  let t_wake_a = 1e6
end

* time the wake-up with INN above INP, where OUT must end low after any glitch
meas tran ten_b when v(en)=half rise=2
meas tran omax_b max v(out) from=58.01u to=61.9u
meas tran oend_b find v(out) at=61.9u
let t_wake_b = 0
if omax_b > hv
  meas tran tout_b when v(out)=half fall=last td=58u
  let t_wake_b = (tout_b - ten_b)*1e9
end
if oend_b > hv
  let t_wake_b = 1e6
end

* time the decisions at a common mode of 3.0, 2.6 and 3.6 V
meas tran tdn_a when v(out)=half fall=1 td=9.9u
meas tran tup_a when v(out)=half rise=1 td=12.9u
meas tran tdn_b when v(out)=half fall=1 td=29.9u
meas tran tup_b when v(out)=half rise=1 td=32.9u
meas tran tdn_c when v(out)=half fall=1 td=43.9u
meas tran tup_c when v(out)=half rise=1 td=46.9u
let td_a = (tdn_a - 10.005u)*1e9
let td_b = (tdn_b - 30.005u)*1e9
let td_c = (tdn_c - 44.005u)*1e9
let tu_a = (tup_a - 13.005u)*1e9
let tu_b = (tup_b - 33.005u)*1e9
let tu_c = (tup_c - 47.005u)*1e9

* average the VDDH current enabled in both output states, and disabled at rest and 15 us after EN falls
meas tran ion_low avg i(vsense) from=11u to=13u
meas tran ion_high avg i(vsense) from=14u to=16u
meas tran ioff_static avg i(vsense) from=2u to=5u
meas tran ioff_after avg i(vsense) from=77u to=82u

* integrate the charge drawn from the INN source on EN edges and on output transitions
meas tran q_en_up_a integ i(vkick) from=4.9u to=9.9u
meas tran q_en_dn_a integ i(vkick) from=49.9u to=54.9u
meas tran q_en_up_b integ i(vkick) from=57.9u to=61.9u
meas tran q_en_dn_b integ i(vkick) from=61.9u to=66u
meas tran q_out_dn integ i(vkick) from=15.9u to=18.9u
meas tran q_out_up integ i(vkick) from=18.9u to=21.9u

let t_decide_up_ns = max(max(tu_a, tu_b), tu_c)
let t_decide_down_ns = max(max(td_a, td_b), td_c)
let t_wake_ns = max(t_wake_a, t_wake_b)
let i_vddh_on_ua = max(abs(ion_low), abs(ion_high))*1e6
let i_vddh_off_na = max(abs(ioff_static), abs(ioff_after))*1e9
let q_en = max(max(abs(q_en_up_a), abs(q_en_dn_a)), max(abs(q_en_up_b), abs(q_en_dn_b)))*1e15
let q_out = max(abs(q_out_dn), abs(q_out_up))*1e15
let kick_fc = max(q_en, q_out)
echo "t_decide_up_ns = $&t_decide_up_ns"
echo "t_decide_down_ns = $&t_decide_down_ns"
echo "t_wake_ns = $&t_wake_ns"
echo "i_vddh_on_ua = $&i_vddh_on_ua"
echo "i_vddh_off_na = $&i_vddh_off_na"
echo "kick_en_fc = $&q_en"
echo "kick_out_fc = $&q_out"
echo "kick_fc = $&kick_fc"
.endc
.end
