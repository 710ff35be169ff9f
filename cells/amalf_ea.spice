* amalf_ea: error amplifier of the hold regulation loop (two of them, EA1 and EA2).
* Two-stage Miller amplifier with a nulling resistor. PMOS input pair in weak inversion at I_B per
* device (tail 2*I_B from the IB diode), NMOS mirror load, NMOS common-source second stage with a
* PMOS current-source load. In use it is a unity follower (INN tied to OUT outside the block, INP on
* the hold node at about 1.5 V).
* TRP, TRN: the two first-stage nodes, where the trim DAC's currents enter (IOP -> TRP, ION -> TRN).
*   TRP is the mirror's diode node (drain of the INN device), TRN the first-stage output (drain of the
*   INP device). Current into TRP raises OUT, current into TRN lowers it, so a higher DAC code raises
*   OUT: error OUT - INP = Vos + (k - 15.5)*2*I_unit/gm1.
* CAL high (CALB low): trim mode. The compensation branch is cut from the first-stage output and its
*   inner node is grounded, so the amplifier is an uncompensated comparator read at OUT.
* IB: sinks I_B (0.5 uA at tt 27 C) from the diode-connected PMOS MB.
.subckt amalf_ea VDD VSS INP INN OUT IB TRP TRN CAL CALB
* bias: one 2u/4u PMOS unit per I_B (m= copies are not a matched pair, one mismatch draw is fine)
xmb  IB   IB  VDD  VDD sg13_hv_pmos w=2u l=4u m=1   $ IB diode: L=4u for output resistance of the mirrors, VSG about 0.9 V leaves the pin 0.8-1.0 V below VDD
xm5  TAIL IB  VDD  VDD sg13_hv_pmos w=2u l=4u m=2   $ tail 2*I_B; vdsat 0.2 V, needs VDD - (INP + VSG1) > 0.3 V at 3.0 V, 1.6 V in
xm7  OUT  IB  VDD  VDD sg13_hv_pmos w=2u l=4u m=4   $ second-stage load 4*I_B = 2 uA: sets gm2 and slew; pulls OUT to VDD in trim
* input pair: own instances, bulk on the common source (no body effect, well at TAIL)
xm1  TRN  INP TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 $ W/L = 20: gm/Id about 21/V at 0.5 uA (near weak inversion, step law); WL = 80 um2 -> 0.71 mV pair sigma; 4 fingers cut drain cap on TRN
xm2  TRP  INN TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 $ matched to xm1
* mirror load: long and narrow, so its gm is low against gm1 (its mismatch enters as dVt*gm3/gm1)
xm3  TRP  TRP VSS  VSS  sg13_hv_nmos w=2u l=10u      $ WL = 20 um2, gm/Id about 7/V: 0.8 mV input-referred sigma; small gate area keeps the mirror pole near 5 MHz
xm4  TRN  TRP VSS  VSS  sg13_hv_nmos w=2u l=10u      $ matched to xm3
* second stage
xm6  OUT  TRN VSS  VSS  sg13_hv_nmos w=2u l=1u       $ gm2 about 24 uS at 2 uA, VGS near the mirror's (small systematic offset); short L keeps the gate cap on TRN at 5 fF (comparator speed), A2 still about 40 dB
* compensation: TRN - switch - Rz - Cc - OUT; bottom plate of Cc on the low-impedance OUT
xmsw TRN  CALB CCA VSS  sg13_hv_nmos w=1u l=0.45u    $ Cc switch, on in normal mode: about 1 kOhm at VGS 2.3 V, small beside Rz; 1u wide keeps its junction on TRN small
xmpd CCA  CAL  VSS VSS  sg13_hv_nmos w=0.3u l=0.45u  $ trim mode: grounds the inner node so it cannot be pushed below VSS by OUT's swing
xrz  CCA  CCB  VSS rhigh w=0.5u l=12u              $ nulling resistor about 57 kOhm = 1/gm2 + 15 kOhm: LHP zero near the output pole at 500 fF
xcc CCB OUT cap_cmim w=25.8u l=25.8u              $ Cc 1.5 pF: GBW = gm1/Cc about 1.1 MHz, below the output pole at 500 fF and the mirror pole
.ends amalf_ea
