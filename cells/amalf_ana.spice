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
.ends amalf_ana
