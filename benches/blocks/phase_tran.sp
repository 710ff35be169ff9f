* amalf_phase: break-before-make gaps, A and B held through the sample-to-hold gap, static current
* cells: amalf_phase
vdd vdd 0 {vdd}
vsmp smp 0 pwl(0 0 2u 0 2.005u {vdd} 6u {vdd} 6.005u 0)
vregd regd 0 0
vc1 c1 0 0
vc2 c2 0 0
x1 vdd 0 smp regd c1 c2 p1 p1b p2 p2b p3 p3b p6 p6b ws1 ws1b ws2 ws2b cal1 cal1b cal2 cal2b amalf_phase
.tran 1n 10u
.control
run
meas tran t_h_off when v(p3)=1.65 fall=1
meas tran t_s_on when v(p1)=1.65 rise=1
meas tran t_s_off when v(p1)=1.65 fall=1
meas tran t_h_on when v(p3)=1.65 rise=1 from=5u
meas tran t_p6_on when v(p6)=1.65 rise=1 from=5u
meas tran t_p2_off when v(p2)=1.65 fall=1 from=5u
* F10: S2, S5 open only after S6, S7 have closed (A and B never float at the sample-to-hold edge)
let p2_after_p6_ns = (t_p2_off - t_p6_on)*1e9
print p2_after_p6_ns
let gap_sample_ns = (t_s_on - t_h_off)*1e9
let gap_hold_ns = (t_h_on - t_s_off)*1e9
print gap_sample_ns gap_hold_ns
meas tran idd_static_na avg i(vdd) from=8u to=10u
.endc
.end
