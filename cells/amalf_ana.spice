* amalf_ana: the analog top level of AMALF: core (sampler, EA1, EA2, trim DACs), buffer into the
* ADC, bias, phase logic, and the level shifters to and from the 1.2 V trim controller.
* Digital ports (SMP ... D2_4 in, CMP1 CMP2 out) are 1.2 V logic on VDDD; VIN is the electrode,
* VREF the 1.5 V reference (gates only, no DC), OUT the buffered output (load: the ADC's 2 pF).
.subckt amalf_ana VDD VDDD VSS VIN VREF OUT SMP REG_DIS CAL1 CAL2
+ D1_0 D1_1 D1_2 D1_3 D1_4 D2_0 D2_1 D2_2 D2_3 D2_4 CMP1 CMP2
* 1.2 V to 3.3 V: phase requests and trim codes
xlsmp VDD VDDD VSS SMP SMP_H SMP_HB amalf_lsup
xlreg VDD VDDD VSS REG_DIS REGD_H REGD_HB amalf_lsup
xlc1  VDD VDDD VSS CAL1 CAL1_H CAL1_HB amalf_lsup
xlc2  VDD VDDD VSS CAL2 CAL2_H CAL2_HB amalf_lsup
xld10 VDD VDDD VSS D1_0 D1H_0 D1HB_0 amalf_lsup
xld11 VDD VDDD VSS D1_1 D1H_1 D1HB_1 amalf_lsup
xld12 VDD VDDD VSS D1_2 D1H_2 D1HB_2 amalf_lsup
xld13 VDD VDDD VSS D1_3 D1H_3 D1HB_3 amalf_lsup
xld14 VDD VDDD VSS D1_4 D1H_4 D1HB_4 amalf_lsup
xld20 VDD VDDD VSS D2_0 D2H_0 D2HB_0 amalf_lsup
xld21 VDD VDDD VSS D2_1 D2H_1 D2HB_1 amalf_lsup
xld22 VDD VDDD VSS D2_2 D2H_2 D2HB_2 amalf_lsup
xld23 VDD VDDD VSS D2_3 D2H_3 D2HB_3 amalf_lsup
xld24 VDD VDDD VSS D2_4 D2H_4 D2HB_4 amalf_lsup
xph VDD VSS SMP_H REGD_H CAL1_H CAL2_H
+ P1 P1B P2 P2B P3 P3B P6 P6B WS1 WS1B WS2 WS2B PC1 PC1B PC2 PC2B amalf_phase
* regulation loops: each EA's output pin EOk and the sampler's side EOkR joined through a 0 V probe
* (Tian's injection in the loop bench); a wire in layout
vloop1 EO1R EO1 0
vloop2 EO2R EO2 0
xcore VDD VSS VIN VREF Y EO1 EO1R EO2 EO2R IB1 IB2 IREF1 IREF2
+ P1 P1B P2 P2B P3 P3B P6 P6B WS1 WS1B WS2 WS2B PC1 PC1B PC2 PC2B
+ D1H_0 D1H_1 D1H_2 D1H_3 D1H_4 D1HB_0 D1HB_1 D1HB_2 D1HB_3 D1HB_4
+ D2H_0 D2H_1 D2H_2 D2H_3 D2H_4 D2HB_0 D2HB_1 D2HB_2 D2HB_3 D2HB_4 amalf_core
xbias VDD VSS VREF IB1 IB2 IBB IREF1 IREF2 amalf_bias
xbuf VDD VSS Y OUT IBB amalf_buf
* 3.3 V to 1.2 V: comparator read-back of the EA outputs under trim
xlcmp1 VDDD VSS EO1 CMP1 amalf_lsdn
xlcmp2 VDDD VSS EO2 CMP2 amalf_lsdn

* estimated wire loads, from a floorplan of amalf_ana
* The drawn core (216 x 235 um) sits in the middle. The phase block and the 14 up-shifters are placed
* along its top edge, the bias on its left, the buffer on its right beside Y, the two down-shifters at
* the top-right corner, and OUT leaves for the ADC on the right. The wires inside the core are in its
* extraction. Every line below is Metal2, 0.3 um wide, with a neighbour at minimum spacing on one
* side. From the kit's Magic extraction rules that is 0.3 x 18.2 aF/um2 + 2 x 34.8 aF/um of fringe
* + 41.0 aF/um of sidewall, about 0.12 fF per um (Metal3 is within 15 %).
* phase lines to the switch gates, 60 um from the phase block to the core's edge
cw_p1   P1   VSS 7.2f
cw_p1b  P1B  VSS 7.2f
cw_p2   P2   VSS 7.2f
cw_p2b  P2B  VSS 7.2f
cw_p3   P3   VSS 7.2f
cw_p3b  P3B  VSS 7.2f
cw_p6   P6   VSS 7.2f
cw_p6b  P6B  VSS 7.2f
cw_ws1  WS1  VSS 7.2f
cw_ws1b WS1B VSS 7.2f
cw_ws2  WS2  VSS 7.2f
cw_ws2b WS2B VSS 7.2f
cw_pc1  PC1  VSS 7.2f
cw_pc1b PC1B VSS 7.2f
cw_pc2  PC2  VSS 7.2f
cw_pc2b PC2B VSS 7.2f

* code lines, 80 um from the up-shifters to the DACs
cw_d1h0 D1H_0 VSS 9.6f
cw_d1h1 D1H_1 VSS 9.6f
cw_d1h2 D1H_2 VSS 9.6f
cw_d1h3 D1H_3 VSS 9.6f
cw_d1h4 D1H_4 VSS 9.6f
cw_d1b0 D1HB_0 VSS 9.6f
cw_d1b1 D1HB_1 VSS 9.6f
cw_d1b2 D1HB_2 VSS 9.6f
cw_d1b3 D1HB_3 VSS 9.6f
cw_d1b4 D1HB_4 VSS 9.6f
cw_d2h0 D2H_0 VSS 9.6f
cw_d2h1 D2H_1 VSS 9.6f
cw_d2h2 D2H_2 VSS 9.6f
cw_d2h3 D2H_3 VSS 9.6f
cw_d2h4 D2H_4 VSS 9.6f
cw_d2b0 D2HB_0 VSS 9.6f
cw_d2b1 D2HB_1 VSS 9.6f
cw_d2b2 D2HB_2 VSS 9.6f
cw_d2b3 D2HB_3 VSS 9.6f
cw_d2b4 D2HB_4 VSS 9.6f

* Y to the buffer's input, 40 um
cw_y    Y    VSS 4.8f

* EA outputs to the down-shifters, 150 um
cw_eo1  EO1  VSS 18f
cw_eo2  EO2  VSS 18f

* bias lines: 120 um into the core, 250 um across it to the buffer
cw_ib1  IB1   VSS 14.4f
cw_ib2  IB2   VSS 14.4f
cw_ir1  IREF1 VSS 14.4f
cw_ir2  IREF2 VSS 14.4f
cw_ibb  IBB   VSS 30f

* OUT to the ADC's pin, 300 um
cw_out  OUT  VSS 36f
.ends amalf_ana
