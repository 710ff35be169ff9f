* AMALF top level wired to the trim controller through d_cosim: the common part of the transient benches.
* The controller is the Verilator build of logic/amalf_ctrl_cosim.v (make -C logic cosim_so); it
* starts afresh at every analysis, so a deck can trim in one analysis and hold in the next. The deck
* itself gives the model ctrl_so (.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"):
* signoff puts the project's root in for $ROOT in the deck's own text only.
* Stimulus (SoC side, 1.2 V logic on VDDD, each through 500 Ohm):
*   CLK 32.768 kHz with 5 ns edges, ncyc cycles, then stopped low
*   rst_n low for two cycles; AZ high until t_az, 5 ns edges
*   trim_start high over cycles 4 to 7 when trim = 1; code_load high over cycles 4 to 7 when load = 1,
*   with code_in = {code2, code1} held as DC levels
*   inputs change at falling clock edges (multiples of tclk), as the controller expects
* Analog side: VREF 1.5 V through 10 kOhm; the electrode: the DC level vin (VREF plus the offset under
* test) through 51 kOhm in parallel with 47 nF, the electrode-imbalance network of "Medical
* electrical equipment, Part 2-27: Particular requirements for the basic safety and essential
* performance of electrocardiographic monitoring equipment".
* Controller to amalf_ana: each output of the d_cosim bridge is a standard cell's drive, 3 ns edges
* and 3 kOhm into the pin's gate load; no multiplexer, nothing between them.
* Every source is a Norton equivalent, a current source across its source resistance (the supplies
* and the electrode's DC level through 1 Ohm), and the bridges drive current across 3 kOhm: a voltage
* source's current is an unknown that Newton's test holds to abstol (1e-16 A in the hold bench), and
* with voltage sources every step after a clock edge stalled at 12.8 to 25.6 ns (doc/failures.md).
* Every transient starts with uic from 0 V: VDDD ramps over 2 us, VDD, VREF and the electrode over
* 10 us; the logic supply first, or the REG_DIS and CAL shifters come up high and flip at VDD = 1.5 V,
* a regenerative event that now and then stopped the power-up.
.param tclk=30.517578125u trim=1 load=0 code1=16 code2=16 regdis=0 vin=1.5
.param t_az={240*tclk} ncyc=242
.param rsoc=500 rdrv=3k
* supplies and reference
idd 0 vdd pwl(0 0 10u {vdd})
rdd vdd 0 1
iddd 0 vddd pwl(0 0 2u {vddd})
rddd vddd 0 1
irefs 0 vref pwl(0 0 10u {1.5/10k})
rref vref 0 10k
* electrode: DC level in series with 51 kOhm || 47 nF
ivin 0 ve pwl(0 0 10u {vin})
rvs ve 0 1
relec ve vin 51k
celec ve vin 47n
* SoC side of the controller
iclk 0 clk pulse(0 {vddd/rsoc} {tclk/2} 5n 5n {tclk/2-5n} {tclk} {ncyc})
rclk clk 0 {rsoc}
irst 0 rst_n pwl(0 0 {2*tclk} 0 {2*tclk+5n} {vddd/rsoc})
rrst rst_n 0 {rsoc}
iaz 0 az pwl(0 {vddd/rsoc} {t_az} {vddd/rsoc} {t_az+5n} 0)
raz az 0 {rsoc}
iregq 0 reg_dis_req {regdis*vddd/rsoc}
rregq reg_dis_req 0 {rsoc}
its 0 trim_start pwl(0 0 {4*tclk} 0 {4*tclk+5n} {trim*vddd/rsoc} {7*tclk} {trim*vddd/rsoc} {7*tclk+5n} 0)
rts trim_start 0 {rsoc}
icl 0 code_load pwl(0 0 {4*tclk} 0 {4*tclk+5n} {load*vddd/rsoc} {7*tclk} {load*vddd/rsoc} {7*tclk+5n} 0)
rcl code_load 0 {rsoc}
ici0 0 ci0 {vddd/rsoc*(floor(code1/1)-2*floor(code1/2))}
ici1 0 ci1 {vddd/rsoc*(floor(code1/2)-2*floor(code1/4))}
ici2 0 ci2 {vddd/rsoc*(floor(code1/4)-2*floor(code1/8))}
ici3 0 ci3 {vddd/rsoc*(floor(code1/8)-2*floor(code1/16))}
ici4 0 ci4 {vddd/rsoc*(floor(code1/16)-2*floor(code1/32))}
ici5 0 ci5 {vddd/rsoc*(floor(code2/1)-2*floor(code2/2))}
ici6 0 ci6 {vddd/rsoc*(floor(code2/2)-2*floor(code2/4))}
ici7 0 ci7 {vddd/rsoc*(floor(code2/4)-2*floor(code2/8))}
ici8 0 ci8 {vddd/rsoc*(floor(code2/8)-2*floor(code2/16))}
ici9 0 ci9 {vddd/rsoc*(floor(code2/16)-2*floor(code2/32))}
rci0 ci0 0 {rsoc}
rci1 ci1 0 {rsoc}
rci2 ci2 0 {rsoc}
rci3 ci3 0 {rsoc}
rci4 ci4 0 {rsoc}
rci5 ci5 0 {rsoc}
rci6 ci6 0 {rsoc}
rci7 ci7 0 {rsoc}
rci8 ci8 0 {rsoc}
rci9 ci9 0 {rsoc}
* the controller: input bridges at mid-VDDD, the d_cosim model, output bridges as current sources
* (out_high drives vddd/rdrv out of the pin node, sign as XSPICE takes it) across rdrv, 3 ns edges
.model ctrl_a2d adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model ctrl_d2a dac_bridge(out_low=0 out_high={-vddd/rdrv} out_undef={-vddd/(2*rdrv)} t_rise=3n t_fall=3n)
actrl_in [clk rst_n az reg_dis_req trim_start code_load ci9 ci8 ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 cmp1 cmp2]
+  [clk_q rst_n_q az_q reg_dis_req_q trim_start_q code_load_q ci9_q ci8_q ci7_q ci6_q ci5_q
+   ci4_q ci3_q ci2_q ci1_q ci0_q cmp1_q cmp2_q] ctrl_a2d
actrl [clk_q rst_n_q az_q reg_dis_req_q trim_start_q code_load_q ci9_q ci8_q ci7_q ci6_q ci5_q
+   ci4_q ci3_q ci2_q ci1_q ci0_q cmp1_q cmp2_q]
+  [smp_q regd_q cal1_q cal2_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_4_q d2_3_q d2_2_q d2_1_q d2_0_q
+   trim_done_q co9_q co8_q co7_q co6_q co5_q co4_q co3_q co2_q co1_q co0_q] ctrl_so
actrl_out [smp_q regd_q cal1_q cal2_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_4_q d2_3_q d2_2_q d2_1_q
+   d2_0_q trim_done_q]
+  %i [smp regd cal1 cal2 d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 trim_done] ctrl_d2a
* the standard cells' drive resistance, at the pins
rsmp smp 0 {rdrv}
rregd regd 0 {rdrv}
rcal1 cal1 0 {rdrv}
rcal2 cal2 0 {rdrv}
rd10 d1_0 0 {rdrv}
rd11 d1_1 0 {rdrv}
rd12 d1_2 0 {rdrv}
rd13 d1_3 0 {rdrv}
rd14 d1_4 0 {rdrv}
rd20 d2_0 0 {rdrv}
rd21 d2_1 0 {rdrv}
rd22 d2_2 0 {rdrv}
rd23 d2_3 0 {rdrv}
rd24 d2_4 0 {rdrv}
rdone trim_done 0 {rdrv}
xana vdd vddd 0 vin vref out smp regd cal1 cal2 d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4
+ cmp1 cmp2 amalf_ana
cadc out 0 2p
