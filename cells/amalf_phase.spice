* amalf_phase: non-overlapping phases and switch drives of the sampler.

* minimum logic gates (sizes: PMOS 0.6/0.4 against NMOS 0.3/0.45 for a near-mid-rail threshold;
* they drive only minimum switch gates, a few fF)
.subckt amalf_phase_inv VDD VSS A Y
xp Y A VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xn Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends amalf_phase_inv
.subckt amalf_phase_nor2 VDD VSS A B Y
xpa M A VDD VDD sg13_hv_pmos w=1.2u l=0.4u
xpb Y B M VDD sg13_hv_pmos w=1.2u l=0.4u
xna Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xnb Y B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends amalf_phase_nor2
* three-input NAND for P2: NMOS 0.9u, three in series pull down about as one minimum device
.subckt amalf_phase_nand3 VDD VSS A B C Y
xpa Y A VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xpb Y B VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xpc Y C VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xna Y A M1 VSS sg13_hv_nmos w=0.9u l=0.45u
xnb M1 B M2 VSS sg13_hv_nmos w=0.9u l=0.45u
xnc M2 C VSS VSS sg13_hv_nmos w=0.9u l=0.45u
.ends amalf_phase_nand3
.subckt amalf_phase_nand2 VDD VSS A B Y
xpa Y A VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xpb Y B VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xna Y A M VSS sg13_hv_nmos w=0.6u l=0.45u
xnb M B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends amalf_phase_nand2
* slow inverter for the non-overlap delay: long channels (L = 10 um) starve the current so that four
* stages give the break-before-make gap (about 60 ns at every corner, benches/blocks/phase_tran.sp) with no
* capacitor; gaps of that size cost nothing against a 1 ms sample
.subckt amalf_phase_dly VDD VSS A Y
xp Y A VDD VDD sg13_hv_pmos w=0.3u l=10u
xn Y A VSS VSS sg13_hv_nmos w=0.3u l=10u
.ends amalf_phase_dly

.subckt amalf_phase VDD VSS SMP_H REGD_H CAL1_H CAL2_H
+ P1 P1B P2 P2B P3 P3B P6 P6B WS1 WS1B WS2 WS2B CAL1 CAL1B CAL2 CAL2B
xismp  VDD VSS SMP_H SMPB amalf_phase_inv
xiismp VDD VSS SMPB SMPI amalf_phase_inv
* non-overlap: S waits for the delayed H to fall, H for the delayed S
xns VDD VSS SMPB HD S amalf_phase_nor2
xnh VDD VSS SMPI SD H amalf_phase_nor2
xds1 VDD VSS S  sd1 amalf_phase_dly
xds2 VDD VSS sd1 sd2 amalf_phase_dly
xds3 VDD VSS sd2 sd3 amalf_phase_dly
xds4 VDD VSS sd3 SD amalf_phase_dly
xdh1 VDD VSS H  hd1 amalf_phase_dly
xdh2 VDD VSS hd1 hd2 amalf_phase_dly
xdh3 VDD VSS hd2 hd3 amalf_phase_dly
xdh4 VDD VSS hd3 HD amalf_phase_dly
* sample switches S1, S4 (and S2, S5 through P2)
xsb  VDD VSS S SB amalf_phase_inv
xp1  VDD VSS SB P1 amalf_phase_inv
xp1b VDD VSS P1 P1B amalf_phase_inv
* hold switch S3
xhb  VDD VSS H HB amalf_phase_inv
xp3  VDD VSS HB P3 amalf_phase_inv
xp3b VDD VSS P3 P3B amalf_phase_inv
* REG_DIS
xrb  VDD VSS REGD_H REGDB amalf_phase_inv
xri  VDD VSS REGDB REGD amalf_phase_inv
* P2 = S or (H and REGD) or not HD = NAND3(SB, NAND(H, REGD), HD); HD rises about 60 ns after H
xhr  VDD VSS H REGD HRN amalf_phase_nand2
xp2  VDD VSS SB HRN HD P2 amalf_phase_nand3
xp2b VDD VSS P2 P2B amalf_phase_inv
* P6 = H and not REGD = NOR(HB, REGD)
xp6  VDD VSS HB REGD P6 amalf_phase_nor2
xp6b VDD VSS P6 P6B amalf_phase_inv
* CAL and its complement for the EA and the selectors
xc1b VDD VSS CAL1_H CAL1B amalf_phase_inv
xc1  VDD VSS CAL1B CAL1 amalf_phase_inv
xc2b VDD VSS CAL2_H CAL2B amalf_phase_inv
xc2  VDD VSS CAL2B CAL2 amalf_phase_inv
* well selects WS_k = CAL_k or REGD
xw1b VDD VSS CAL1 REGD WS1B amalf_phase_nor2
xw1  VDD VSS WS1B WS1 amalf_phase_inv
xw2b VDD VSS CAL2 REGD WS2B amalf_phase_nor2
xw2  VDD VSS WS2B WS2 amalf_phase_inv
.ends amalf_phase
