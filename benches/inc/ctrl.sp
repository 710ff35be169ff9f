* AMALF top level wired to the trim controller through d_cosim (Verilator build of
* logic/amalf_ctrl_cosim.v, make -C logic cosim_so: it starts afresh at every analysis, so a deck can
* trim in one analysis and hold in the next). The common part of the transient benches.
* Stimulus, VDDD logic: CLK 32.768 kHz through 500 Ohm with 5 ns edges, ncyc cycles then stopped;
* rst_n low for two cycles; AZ high until t_az through 500 Ohm; trim_start pulsed at cycle 4 when
* trim = 1; code_load pulsed at cycle 4 when load = 1 with code_in = {code2, code1}. Inputs change
* at falling clock edges (multiples of tclk), as the controller expects. VREF: 1.5 V through 10 kOhm.
* Every transient that includes this file starts with uic from all nodes at 0 V. The deck itself
* gives the model ctrl_so (.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"):
* signoff puts the project's root in for $ROOT in the deck's own text only.
.param tclk=30.517578125u trim=1 load=0 code1=16 code2=16 regdis=0 vin=1.5
.param t_az={240*tclk} ncyc=242
* supplies, reference and input ramp up over the first 10 us: the benches start from a power-up
* transient (tran ... uic), not an operating point (doc/failures.md)
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vrefs vrefs 0 pwl(0 0 10u 1.5)
rref vrefs vref 10k
* power-up pacing: ngspice cannot take the first microseconds of the supply ramp, where every hv
* device is below threshold, in the steps its error control picks (it stops with 'timestep too
* small'); this source's 4 ns pulses, for the first 5 us only, force small steps there and drive
* nothing but its own resistor (doc/failures.md)
vpace pace 0 pulse(0 1 0 1n 1n 1n 4n 1250)
rpace pace 0 1k
vvin vin 0 pwl(0 0 10u {vin})
vclk clkraw 0 pulse(0 {vddd} {tclk/2} 5n 5n {tclk/2-5n} {tclk} {ncyc})
rclk clkraw clk 500
vrst rst_n 0 pwl(0 0 {2*tclk} 0 {2*tclk+5n} {vddd})
vaz azraw 0 pwl(0 {vddd} {t_az} {vddd} {t_az+5n} 0)
raz azraw az 500
vregq reg_dis_req 0 {regdis*vddd}
vts trim_start 0 pwl(0 0 {4*tclk} 0 {4*tclk+5n} {trim*vddd} {7*tclk} {trim*vddd} {7*tclk+5n} 0)
vcl code_load 0 pwl(0 0 {4*tclk} 0 {4*tclk+5n} {load*vddd} {7*tclk} {load*vddd} {7*tclk+5n} 0)
vci0 ci0 0 {vddd*(floor(code1/1)-2*floor(code1/2))}
vci1 ci1 0 {vddd*(floor(code1/2)-2*floor(code1/4))}
vci2 ci2 0 {vddd*(floor(code1/4)-2*floor(code1/8))}
vci3 ci3 0 {vddd*(floor(code1/8)-2*floor(code1/16))}
vci4 ci4 0 {vddd*(floor(code1/16)-2*floor(code1/32))}
vci5 ci5 0 {vddd*(floor(code2/1)-2*floor(code2/2))}
vci6 ci6 0 {vddd*(floor(code2/2)-2*floor(code2/4))}
vci7 ci7 0 {vddd*(floor(code2/4)-2*floor(code2/8))}
vci8 ci8 0 {vddd*(floor(code2/8)-2*floor(code2/16))}
vci9 ci9 0 {vddd*(floor(code2/16)-2*floor(code2/32))}
.model ctrl_a2d adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model ctrl_d2a dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2})
actrl_in [clk rst_n az reg_dis_req trim_start code_load ci9 ci8 ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 cmp1 cmp2]
+  [clk_q rst_n_q az_q reg_dis_req_q trim_start_q code_load_q ci9_q ci8_q ci7_q ci6_q ci5_q
+   ci4_q ci3_q ci2_q ci1_q ci0_q cmp1_q cmp2_q] ctrl_a2d
actrl [clk_q rst_n_q az_q reg_dis_req_q trim_start_q code_load_q ci9_q ci8_q ci7_q ci6_q ci5_q
+   ci4_q ci3_q ci2_q ci1_q ci0_q cmp1_q cmp2_q]
+  [smp_q regd_q cal1_q cal2_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_4_q d2_3_q d2_2_q d2_1_q d2_0_q
+   trim_done_q co9_q co8_q co7_q co6_q co5_q co4_q co3_q co2_q co1_q co0_q] ctrl_so
actrl_out [smp_q regd_q cal1_q cal2_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_4_q d2_3_q d2_2_q d2_1_q
+   d2_0_q trim_done_q]
+  [smp_c regd_c cal1_c cal2_c d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 trim_done] ctrl_d2a
* Overrides of the controller's outputs (both 0 by default: the controller drives amalf_ana):
* man = 1, a code sweep after a trim: SMP high, REG_DIS and CAL low, and the codes step through
*   0..31 as a binary counter of PULSE sources, code k from tsw0 + k*tsw to tsw0 + (k+1)*tsw;
* hand = 1, a hold with a given code and no clock: SMP follows AZ, REG_DIS is regdis, CAL low, and
*   the codes are mcode1, mcode2 (the hold bench's second analysis, with the 27 C code).
* The sums are linear, so no override makes an abrupt step.
.param man=0 hand=0 tsw0=1m tsw=100u mcode1=16 mcode2=16
bsmp smp 0 v=man*vddd + hand*v(az) + (1-man-hand)*v(smp_c)
bregd regd 0 v=hand*regdis*vddd + (1-man-hand)*v(regd_c)
bcal1 cal1 0 v=(1-man-hand)*v(cal1_c)
bcal2 cal2 0 v=(1-man-hand)*v(cal2_c)
vk0 k0 0 pulse(0 {vddd} {tsw0+1*tsw} 5n 5n {1*tsw-5n} {2*tsw})
vk1 k1 0 pulse(0 {vddd} {tsw0+2*tsw} 5n 5n {2*tsw-5n} {4*tsw})
vk2 k2 0 pulse(0 {vddd} {tsw0+4*tsw} 5n 5n {4*tsw-5n} {8*tsw})
vk3 k3 0 pulse(0 {vddd} {tsw0+8*tsw} 5n 5n {8*tsw-5n} {16*tsw})
vk4 k4 0 pulse(0 {vddd} {tsw0+16*tsw} 5n 5n {16*tsw-5n} {32*tsw})
bm10 m1_0 0 v=man*v(k0) + hand*vddd*(floor(mcode1/1)-2*floor(mcode1/2)) + (1-man-hand)*v(d1_0)
bm11 m1_1 0 v=man*v(k1) + hand*vddd*(floor(mcode1/2)-2*floor(mcode1/4)) + (1-man-hand)*v(d1_1)
bm12 m1_2 0 v=man*v(k2) + hand*vddd*(floor(mcode1/4)-2*floor(mcode1/8)) + (1-man-hand)*v(d1_2)
bm13 m1_3 0 v=man*v(k3) + hand*vddd*(floor(mcode1/8)-2*floor(mcode1/16)) + (1-man-hand)*v(d1_3)
bm14 m1_4 0 v=man*v(k4) + hand*vddd*(floor(mcode1/16)-2*floor(mcode1/32)) + (1-man-hand)*v(d1_4)
bm20 m2_0 0 v=man*v(k0) + hand*vddd*(floor(mcode2/1)-2*floor(mcode2/2)) + (1-man-hand)*v(d2_0)
bm21 m2_1 0 v=man*v(k1) + hand*vddd*(floor(mcode2/2)-2*floor(mcode2/4)) + (1-man-hand)*v(d2_1)
bm22 m2_2 0 v=man*v(k2) + hand*vddd*(floor(mcode2/4)-2*floor(mcode2/8)) + (1-man-hand)*v(d2_2)
bm23 m2_3 0 v=man*v(k3) + hand*vddd*(floor(mcode2/8)-2*floor(mcode2/16)) + (1-man-hand)*v(d2_3)
bm24 m2_4 0 v=man*v(k4) + hand*vddd*(floor(mcode2/16)-2*floor(mcode2/32)) + (1-man-hand)*v(d2_4)
xana vdd vddd 0 vin vref out smp regd cal1 cal2 m1_0 m1_1 m1_2 m1_3 m1_4 m2_0 m2_1 m2_2 m2_3 m2_4
+ cmp1 cmp2 amalf_ana
cadc out 0 2p
