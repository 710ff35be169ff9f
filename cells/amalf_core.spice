* amalf_core: the drawn core: sampler, EA1, EA2 and both trim DACs' current branches.
* EO1R and EO2R are the sampler's side of EO1 and EO2: amalf_ana joins them, the loop bench breaks them
.subckt amalf_core VDD VSS VIN VREF Y EO1 EO1R EO2 EO2R IB1 IB2 IREF1 IREF2
+ P1 P1B P2 P2B P3 P3B P6 P6B WS1 WS1B WS2 WS2B CAL1 CAL1B CAL2 CAL2B
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1B_0 D1B_1 D1B_2 D1B_3 D1B_4
+ D2_0 D2_1 D2_2 D2_3 D2_4 D2B_0 D2B_1 D2B_2 D2B_3 D2B_4
xsmp VDD VSS VIN VREF X Y A B EO1R EO2R EN1 EN2 W1 W2
+ P1 P1B P2 P2B P3 P3B P6 P6B WS1 WS1B WS2 WS2B CAL1 CAL1B CAL2 CAL2B amalf_sampler
xea1 VDD VSS X EN1 EO1 IB1 TP1 TN1 CAL1 CAL1B amalf_ea
xea2 VDD VSS Y EN2 EO2 IB2 TP2 TN2 CAL2 CAL2B amalf_ea
xdac1 VDD VSS IREF1 D1_0 D1_1 D1_2 D1_3 D1_4 D1B_0 D1B_1 D1B_2 D1B_3 D1B_4 TP1 TN1 CAL1 CAL1B amalf_trimdac
xdac2 VDD VSS IREF2 D2_0 D2_1 D2_2 D2_3 D2_4 D2B_0 D2B_1 D2B_2 D2B_3 D2B_4 TP2 TN2 CAL2 CAL2B amalf_trimdac
* Antenna diodes (the kit's dantenna, 0.48u x 0.48u) on every logic line, one in each block that the
* line drives: the lines end on small gates at long spines (Ant.b). They are reverse biased on logic
* lines only, so their leakage is harmless.
xant_p1b VSS P1B dantenna w=0.48u l=0.48u
xant_p2 VSS P2 dantenna w=0.48u l=0.48u
xant_p2b VSS P2B dantenna w=0.48u l=0.48u
xant_p3 VSS P3 dantenna w=0.48u l=0.48u
xant_p3b VSS P3B dantenna w=0.48u l=0.48u
xant_p6 VSS P6 dantenna w=0.48u l=0.48u
xant_p6b VSS P6B dantenna w=0.48u l=0.48u
xant_ws1 VSS WS1 dantenna w=0.48u l=0.48u
xant_ws1b VSS WS1B dantenna w=0.48u l=0.48u
xant_ws2 VSS WS2 dantenna w=0.48u l=0.48u
xant_ws2b VSS WS2B dantenna w=0.48u l=0.48u
xant_smp_cal1 VSS CAL1 dantenna w=0.48u l=0.48u
xant_ea1_cal1 VSS CAL1 dantenna w=0.48u l=0.48u
xant_dac1_cal1 VSS CAL1 dantenna w=0.48u l=0.48u
xant_smp_cal1b VSS CAL1B dantenna w=0.48u l=0.48u
xant_ea1_cal1b VSS CAL1B dantenna w=0.48u l=0.48u
xant_dac1_cal1b VSS CAL1B dantenna w=0.48u l=0.48u
xant_smp_cal2 VSS CAL2 dantenna w=0.48u l=0.48u
xant_ea2_cal2 VSS CAL2 dantenna w=0.48u l=0.48u
xant_dac2_cal2 VSS CAL2 dantenna w=0.48u l=0.48u
xant_smp_cal2b VSS CAL2B dantenna w=0.48u l=0.48u
xant_ea2_cal2b VSS CAL2B dantenna w=0.48u l=0.48u
xant_dac2_cal2b VSS CAL2B dantenna w=0.48u l=0.48u
xant_d1_0 VSS D1_0 dantenna w=0.48u l=0.48u
xant_d1_1 VSS D1_1 dantenna w=0.48u l=0.48u
xant_d1_2 VSS D1_2 dantenna w=0.48u l=0.48u
xant_d1_3 VSS D1_3 dantenna w=0.48u l=0.48u
xant_d1_4 VSS D1_4 dantenna w=0.48u l=0.48u
xant_d1b_0 VSS D1B_0 dantenna w=0.48u l=0.48u
xant_d1b_1 VSS D1B_1 dantenna w=0.48u l=0.48u
xant_d1b_2 VSS D1B_2 dantenna w=0.48u l=0.48u
xant_d1b_3 VSS D1B_3 dantenna w=0.48u l=0.48u
xant_d1b_4 VSS D1B_4 dantenna w=0.48u l=0.48u
xant_d2_0 VSS D2_0 dantenna w=0.48u l=0.48u
xant_d2_1 VSS D2_1 dantenna w=0.48u l=0.48u
xant_d2_2 VSS D2_2 dantenna w=0.48u l=0.48u
xant_d2_3 VSS D2_3 dantenna w=0.48u l=0.48u
xant_d2_4 VSS D2_4 dantenna w=0.48u l=0.48u
xant_d2b_0 VSS D2B_0 dantenna w=0.48u l=0.48u
xant_d2b_1 VSS D2B_1 dantenna w=0.48u l=0.48u
xant_d2b_2 VSS D2B_2 dantenna w=0.48u l=0.48u
xant_d2b_3 VSS D2B_3 dantenna w=0.48u l=0.48u
xant_d2b_4 VSS D2B_4 dantenna w=0.48u l=0.48u
.ends amalf_core
