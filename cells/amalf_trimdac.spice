* amalf_trimdac: 5-bit binary-weighted current DAC for the offset trim of one amalf_ea.
* IREF sinks I_DREF (120 nA at tt) from 42 diode-connected unit PMOS in parallel, so the unit current
* is I_unit = I_DREF/42 (2.86 nA). 31 unit PMOS, each its own instance (own mismatch draw), mirror it:
* D0 one unit, D1 two, D2 four, D3 eight, D4 sixteen. Each bit's units share a drain node NBk, steered
* by a PMOS pair to IOP (bit high: the IOP switch's gate is DkB, low) or to ION (bit low: gate Dk).
* Code k = D4..D0: k units go to IOP, 31-k to ION. IOP wires to the EA's TRP, ION to TRN, so a
* higher code raises the EA's output (error OUT - INP = Vos + (k - 15.5)*2*I_unit/gm1).
* Why 42 and not 32: the kit's hv PMOS pair reaches gm1/I_B = 23/V at tt (slope factor n about 1.45,
* and not quite weak inversion), not the 30/V that 2*(I_DREF/32)/gm1 = 0.5 mV assumes; with 32 the
* step is 0.65 mV. 42 units bring the step to 0.50 mV at tt 27 C (benches/blocks/ea_trim.sp).
* D, DB: 3.3 V logic (0 or VDD). Every n-well is on VDD; all devices are PMOS.
* Unit size 2u/10u: L = 10 um is the kit model's longest; at 2.9 nA the unit is in weak inversion
* (gm/Id about 23/V, VSG 0.6 V), where the current sigma is sigma(Vt)/(n*VT) and falls with area: kit
* mismatch gives about 2.2 % per unit (0.3u/10u, still moderate inversion: 3.6 %; 4u/10u: 1.6 %). The
* worst step (code 15 to 16) then has a sigma of sqrt(31)*2.2 % = 0.12 LSB.
* CAL, CALB (3.3 V logic, the EA's trim mode): one extra unit goes to ION only under CAL. A code step
* moves one unit from ION to IOP, 2*I_unit differentially; one unit added to ION alone is I_unit, half
* a step, so the EA read as a comparator trips half a step below the follower's zero. The SAR, which
* keeps the highest code whose comparator reads low, then ends on the code nearest zero error, within
* +-0.25 mV (+-half a step). (The first cut added half a unit, a quarter step, and kept code 15 where
* 16 was nearest: design review F2.) Outside trim the extra unit is dumped to VSS, so the follower
* sees only the code.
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
