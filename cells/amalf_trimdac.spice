* amalf_trimdac: 5-bit current DAC, offset trim of one amalf_ea.
.subckt amalf_trimdac VDD VSS IREF D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B IOP ION CAL CALB
* reference: 42 unit instances, diode-connected (their mismatch averages over 42: a gain error only)
xr0  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit, same size as the output units so that I_unit = I_DREF/42
xr1  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr2  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr3  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr4  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr5  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr6  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr7  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr8  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr9  IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr10 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr11 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr12 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr13 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr14 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr15 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr16 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr17 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr18 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr19 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr20 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr21 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr22 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr23 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr24 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr25 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr26 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr27 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr28 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr29 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr30 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr31 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr32 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr33 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr34 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr35 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr36 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr37 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr38 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr39 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr40 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
xr41 IREF IREF VDD VDD sg13_hv_pmos w=2u l=10u $ reference unit
* bit 0: 1 unit(s) on NB0
xu0_0  NB0 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit: 2u/10u, weak inversion, 2.2 % sigma; VSD about 2 V, Early voltage >300 V
* bit 1: 2 unit(s) on NB1
xu1_0  NB1 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu1_1  NB1 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
* bit 2: 4 unit(s) on NB2
xu2_0  NB2 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu2_1  NB2 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu2_2  NB2 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu2_3  NB2 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
* bit 3: 8 unit(s) on NB3
xu3_0  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu3_1  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu3_2  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu3_3  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu3_4  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu3_5  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu3_6  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu3_7  NB3 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
* bit 4: 16 unit(s) on NB4
xu4_0  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_1  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_2  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_3  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_4  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_5  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_6  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_7  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_8  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_9  NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_10 NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_11 NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_12 NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_13 NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_14 NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
xu4_15 NB4 IREF VDD VDD sg13_hv_pmos w=2u l=10u $ output unit
* steering pairs: the units stay saturated (VSD > 1.5 V) whatever the EA node; the on switch runs in
* weak inversion at <= 60 nA, so NBk sits about one VSG above 0 V or just above the EA node
xsp0 IOP D0B NB0 VDD sg13_hv_pmos w=0.5u l=0.4u $ to IOP when D0 is high; minimum L, small W: little junction and gate charge on the EA nodes
xsn0 ION D0  NB0 VDD sg13_hv_pmos w=0.5u l=0.4u $ to ION when D0 is low; matched to xsp0
xsp1 IOP D1B NB1 VDD sg13_hv_pmos w=0.5u l=0.4u $ to IOP when D1 is high; minimum L, small W: little junction and gate charge on the EA nodes
xsn1 ION D1  NB1 VDD sg13_hv_pmos w=0.5u l=0.4u $ to ION when D1 is low; matched to xsp1
xsp2 IOP D2B NB2 VDD sg13_hv_pmos w=0.5u l=0.4u $ to IOP when D2 is high; minimum L, small W: little junction and gate charge on the EA nodes
xsn2 ION D2  NB2 VDD sg13_hv_pmos w=0.5u l=0.4u $ to ION when D2 is low; matched to xsp2
xsp3 IOP D3B NB3 VDD sg13_hv_pmos w=0.5u l=0.4u $ to IOP when D3 is high; minimum L, small W: little junction and gate charge on the EA nodes
xsn3 ION D3  NB3 VDD sg13_hv_pmos w=0.5u l=0.4u $ to ION when D3 is low; matched to xsp3
xsp4 IOP D4B NB4 VDD sg13_hv_pmos w=0.5u l=0.4u $ to IOP when D4 is high; minimum L, small W: little junction and gate charge on the EA nodes
xsn4 ION D4  NB4 VDD sg13_hv_pmos w=0.5u l=0.4u $ to ION when D4 is low; matched to xsp4
* trim-mode shift: one whole unit, the same 2u/10u device as the output units (same current, its own
* mismatch draw: its 2.2 % sigma is 1 % of a step); steered to ION under CAL, else to VSS (VSS is its only use here)
xh   NH  IREF VDD VDD sg13_hv_pmos w=2u l=10u $ shift unit: I_unit to ION under CAL = half a code step at the comparator
xhsn ION CALB NH  VDD sg13_hv_pmos w=0.5u l=0.4u $ to ION under CAL (gate CALB low); matched to the steering switches
xhsd VSS CAL  NH  VDD sg13_hv_pmos w=0.5u l=0.4u $ to VSS outside trim: the unit keeps flowing, so IREF's load does not change with CAL
.ends amalf_trimdac
