* AMALF trim controller through d_cosim (Icarus): one whole trim of both EAs in transient
* Run: make -C logic cosim_demo (runs in build/logic/cosim_demo/, next to a copy of the .vvp).
* Prints d1_code = N and d2_code = N, the ideal codes for the stand-in offsets, and the
* phase timing (smp forced by the trim with AZ low, held at least 1 ms after cal2 falls).
* Logic levels VDDD (1.2 V; make -C logic cosim_demo CORNER=ss_cold|ff_hot sets 1.08 or
* 1.32 V, the corner values of the logic supply). Bridges keep their 1 ns defaults: clk and the data inputs go through
* the same adc_bridge delay, and inputs change only at falling clock edges, so no input
* moves near a sampling edge.

.param vddd = 1.2
.param tper = {1/32768}          $ 32.768 kHz
.param tedge = 5n
.param lsb = 0.5m                $ one trim step, input-referred

* ---- analog stimulus (VDDD logic) --------------------------------------------------
vclkr clkr 0 pulse(0 {vddd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
* the system stops CLK in hold: gate it off while it is low (0.75 tper into a cycle)
vclken clken 0 pwl(0 1 {260.75*tper} 1 {260.75*tper+tedge} 0)
bclk clk 0 v = v(clkr) * v(clken)
vrst rst_n 0 pwl(0 0 {1.75*tper} 0 {1.75*tper+tedge} {vddd})
* trim_start high for two cycles from a falling edge; AZ low through the trim (the
* controller holds SMP), then a 1 ms sample phase, then hold
vts tstart 0 pwl(0 0 {3.75*tper} 0 {3.75*tper+tedge} {vddd} {5.75*tper} {vddd} {5.75*tper+tedge} 0)
vaz az 0 pwl(0 0 {220.75*tper} 0 {220.75*tper+tedge} {vddd} {253.75*tper} {vddd} {253.75*tper+tedge} 0)
vrd reg_dis 0 0
vcl code_load 0 0
vci code_in 0 0
vth vth 0 {vddd/2}                $ logic threshold, for the measurements

* ---- stand-in comparators: EA k under trim, its known offset and its DAC code ----------
* cmp_k = vos_k + (code_k - 15.5)*lsb > 0, read only while cal_k is high (the read-back
* level shifter is off otherwise); 0.02 mV transition width, well under the closest
* code (0.1 mV); an RC of 100 us stands for the EA's slow decision (crosses the half-VDDD
* threshold in 2.3 clock cycles of the 16 it gets).
vvos1 vos1 0 2.1m
vvos2 vos2 0 -3.4m
bcode1 code1 0 v = (16*v(d1_4) + 8*v(d1_3) + 4*v(d1_2) + 2*v(d1_1) + v(d1_0)) / {vddd}
bcode2 code2 0 v = (16*v(d2_4) + 8*v(d2_3) + 4*v(d2_2) + 2*v(d2_1) + v(d2_0)) / {vddd}
bcmp1 cmpr1 0 v = v(cal1) * (0.5 + 0.5*tanh((v(vos1) + (v(code1) - 15.5)*lsb) / 20u))
bcmp2 cmpr2 0 v = v(cal2) * (0.5 + 0.5*tanh((v(vos2) + (v(code2) - 15.5)*lsb) / 20u))
rcmp1 cmpr1 cmp1 1meg
ccmp1 cmp1 0 100p
rcmp2 cmpr2 cmp2 1meg
ccmp2 cmp2 0 100p

* ---- bridges and the controller ----------------------------------------------------------
.model a2d adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model d2a dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2})
* one threshold: nothing between in_low and in_high, so no x reaches the RTL (an x on
* clk would make two rising edges of one)
ain [clk rst_n az reg_dis tstart code_load code_in cmp1 cmp2]
+   [clk_d rst_n_d az_d reg_dis_d tstart_d code_load_d code_in_d cmp1_d cmp2_d] a2d

* din = {clk, rst_n, az, reg_dis, trim_start, code_load, code_in[9:0], cmp1, cmp2}
* dout = {smp, reg_dis_q, cal1, cal2, d1[4:0], d2[4:0], trim_done, code_out[9:0]}
actrl [clk_d rst_n_d az_d reg_dis_d tstart_d code_load_d
+      code_in_d code_in_d code_in_d code_in_d code_in_d code_in_d code_in_d code_in_d code_in_d code_in_d
+      cmp1_d cmp2_d]
+     [smp_d reg_dis_q_d cal1_d cal2_d d1_4d d1_3d d1_2d d1_1d d1_0d d2_4d d2_3d d2_2d d2_1d d2_0d
+      trim_done_d co9 co8 co7 co6 co5 co4 co3 co2 co1 co0] amalf_ctrl
.model amalf_ctrl d_cosim simulation="ivlng" sim_args=["amalf_ctrl_cosim.vvp"]

aout [smp_d reg_dis_q_d cal1_d cal2_d d1_4d d1_3d d1_2d d1_1d d1_0d d2_4d d2_3d d2_2d d2_1d d2_0d trim_done_d]
+    [smp reg_dis_q cal1 cal2 d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 trim_done] d2a

.control
set num_threads=1
tran 1u 9m
let bit = v(vth)[0]
let d1v = 16*(v(d1_4) gt bit) + 8*(v(d1_3) gt bit) + 4*(v(d1_2) gt bit) + 2*(v(d1_1) gt bit) + (v(d1_0) gt bit)
let d2v = 16*(v(d2_4) gt bit) + 8*(v(d2_3) gt bit) + 4*(v(d2_2) gt bit) + 2*(v(d2_1) gt bit) + (v(d2_0) gt bit)
let n = length(d1v) - 1
let d1_code = d1v[n]
let d2_code = d2v[n]
echo "d1_code = $&d1_code"
echo "d2_code = $&d2_code"
* ideal: the code minimising |vos + (code - 15.5)*lsb|, clamped to 0..31
let vos1_mv = v(vos1)[0]*1e3
let vos2_mv = v(vos2)[0]*1e3
let i1 = floor(15.5 - vos1_mv/0.5 + 0.5)
let i2 = floor(15.5 - vos2_mv/0.5 + 0.5)
let i1 = i1*(i1 ge 0) - (i1 - 31)*(i1 gt 31)
let i2 = i2*(i2 ge 0) - (i2 - 31)*(i2 gt 31)
echo "d1_ideal = $&i1 (vos1 = $&vos1_mv mV)"
echo "d2_ideal = $&i2 (vos2 = $&vos2_mv mV)"
meas tran t_smp_on when v(smp)=v(vth) rise=1
meas tran t_cal1_on when v(cal1)=v(vth) rise=1
meas tran t_cal2_off when v(cal2)=v(vth) fall=1
meas tran t_done when v(trim_done)=v(vth) rise=1
meas tran t_smp_off when v(smp)=v(vth) fall=1
meas tran smp_min min v(smp) from=0.2m to=6.5m
meas tran t_rdq_on when v(reg_dis_q)=v(vth) rise=1
meas tran t_rdq_off when v(reg_dis_q)=v(vth) fall=1
meas tran smp_hold find v(smp) at=8.9m
* phase rules on the bridged outputs: cal1 and cal2 never together, no cal while smp low
let both = vecmax((v(cal1) gt bit) * (v(cal2) gt bit))
let cal_no_smp = vecmax(((v(cal1) gt bit) + (v(cal2) gt bit)) * (v(smp) lt bit))
let trim_ms = (t_done - t_smp_on)*1e3
let tail_ms = (t_smp_off - t_cal2_off)*1e3
echo "trim_ms = $&trim_ms"
echo "smp_after_cal2_ms = $&tail_ms"
let rdq_ms = (t_rdq_off - t_rdq_on)*1e3
let rdq_after_cal2_ms = (t_rdq_off - t_cal2_off)*1e3
echo "smp_min_during_trim = $&smp_min"
echo "reg_dis_q_forced_ms = $&rdq_ms (of which after cal2 falls: $&rdq_after_cal2_ms)"
echo "smp_in_hold = $&smp_hold (clock stopped, AZ low)"
echo "cal1_and_cal2 = $&both"
echo "cal_without_smp = $&cal_no_smp"
quit
.endc
.end
