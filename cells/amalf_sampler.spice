* amalf_sampler: the sampling network of AMALF.
.subckt amalf_sampler VDD VSS VIN VREF X Y A B EO1 EO2 EN1 EN2 W1 W2
+ P1 P1B P2 P2B P3 P3B P6 P6B WS1 WS1B WS2 WS2B CAL1 CAL1B CAL2 CAL2B

* hold capacitor: 5 pF = 3333 um2 at 1.5 fF/um2; top plate (PLUS) on X so its substrate parasitic
* hangs on VIN, which is driven
xc   X VIN cap_cmim w=57.74u l=57.74u

* S1: X - A, PMOS in W1. On in sample (well at EO1 = VREF, so no body effect; |VGS| = 1.5 V).
xs1  A P1B X W1 sg13_hv_pmos w=0.3u l=0.4u
* S2: A - VREF, transmission gate; its PMOS half in a VDD well (it touches only A and VREF)
xs2n A P2 VREF VSS sg13_hv_nmos w=0.3u l=0.45u
xs2p A P2B VREF VDD sg13_hv_pmos w=0.3u l=0.4u
* S3: X - Y, transmission gate. NMOS half at minimum diffusion (its n+ junctions are the only
* ones on X and Y left biased in hold, R5); PMOS half in W1
xs3n Y P3 X VSS sg13_hv_nmos w=0.3u l=0.45u
xs3p Y P3B X W1 sg13_hv_pmos w=0.3u l=0.4u
* S4: Y - B, PMOS in W2
xs4  B P1B Y W2 sg13_hv_pmos w=0.3u l=0.4u
* S5: B - VREF, transmission gate, PMOS half in a VDD well
xs5n B P2 VREF VSS sg13_hv_nmos w=0.3u l=0.45u
xs5p B P2B VREF VDD sg13_hv_pmos w=0.3u l=0.4u
* S6: EO1 - A and S7: EO2 - B, transmission gates (on in hold with regulation); about 10 to 40 kOhm
* in series with the EA output, which sets a zero well above the loop's unity gain
xs6n A P6 EO1 VSS sg13_hv_nmos w=0.3u l=0.45u
xs6p A P6B EO1 VDD sg13_hv_pmos w=0.3u l=0.4u
xs7n B P6 EO2 VSS sg13_hv_nmos w=0.3u l=0.45u
xs7p B P6B EO2 VDD sg13_hv_pmos w=0.3u l=0.4u

* well selectors (the REG_DIS selectors): W_k to VDD through a PMOS when WS_k, else to EO_k through
* a transmission gate. The well is a large RC-free node: minimum devices charge it in well under 1 us
xw1v W1 WS1B VDD VDD sg13_hv_pmos w=0.3u l=0.4u
xw1n W1 WS1B EO1 VSS sg13_hv_nmos w=0.3u l=0.45u
xw1p W1 WS1 EO1 VDD sg13_hv_pmos w=0.3u l=0.4u
xw2v W2 WS2B VDD VDD sg13_hv_pmos w=0.3u l=0.4u
xw2n W2 WS2B EO2 VSS sg13_hv_nmos w=0.3u l=0.45u
xw2p W2 WS2 EO2 VDD sg13_hv_pmos w=0.3u l=0.4u

* EA input selectors. Trim selector k: PMOS from the sensed node to EN_k in W_k (a p+ junction on X
* or Y, so in the driven well); on under CAL_k, when W_k is at VDD: |VGS| = 1.5 V with 1.8 V of body
* bias still leaves it on, and it only has to pass a DC level to a gate.
xt1  EN1 CAL1B X W1 sg13_hv_pmos w=0.3u l=0.4u
xt2  EN2 CAL2B Y W2 sg13_hv_pmos w=0.3u l=0.4u
* follower selectors: EN_k to EO_k (unity feedback) outside trim; transmission gates
xf1n EN1 CAL1B EO1 VSS sg13_hv_nmos w=0.3u l=0.45u
xf1p EN1 CAL1 EO1 VDD sg13_hv_pmos w=0.3u l=0.4u
xf2n EN2 CAL2B EO2 VSS sg13_hv_nmos w=0.3u l=0.45u
xf2p EN2 CAL2 EO2 VDD sg13_hv_pmos w=0.3u l=0.4u

.ends amalf_sampler
