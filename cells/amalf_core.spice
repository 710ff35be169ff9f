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
.ends amalf_core
