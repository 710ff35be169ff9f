* amalf_lsup and amalf_lsdn: switching and static current
* cells: amalf_lsup amalf_lsdn
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vin in 0 pwl(0 0 1u 0 1.005u {vddd} 3u {vddd} 3.005u 0)
x1 vdd vddd 0 in out outb amalf_lsup
* lsdn: input from 0 to VDD in a slow ramp, and a hold-level 1.5 V input
vea ea 0 pwl(0 0 4u 0 8u {vdd})
x2 vddd 0 ea cmp amalf_lsdn
.tran 1n 10u
.control
run
meas tran t_up when v(out)={vdd/2} rise=1
meas tran t_dn when v(out)={vdd/2} fall=1
meas tran v_thr find v(ea) when v(cmp)={vddd/2} rise=1
alter vea dc=1.5
op
print i(vdd) i(vddd)
.endc
.end
