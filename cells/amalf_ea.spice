* amalf_ea: error amplifier of a hold regulation loop (EA1, EA2).
.subckt amalf_ea VDD VSS INP INN OUT IB TRP TRN CAL CALB
* bias: one 2u/4u PMOS unit per I_B (m= copies are not a matched pair, one mismatch draw is fine)
xmb  IB   IB  VDD  VDD sg13_hv_pmos w=2u l=4u m=1   $ IB diode: L=4u for output resistance of the mirrors; VSG 0.91-0.94 V over the corners is the pin's compliance
xm5  TAIL IB  VDD  VDD sg13_hv_pmos w=2u l=4u m=2   $ tail 2*I_B; vdsat 0.2 V, needs VDD - (INP + VSG1) > 0.3 V at 3.0 V, 1.6 V in
xm7  OUT  IB  VDD  VDD sg13_hv_pmos w=2u l=4u m=4   $ second-stage load 4*I_B = 2 uA: sets gm2 and slew; pulls OUT to VDD in trim
* input pair: own instances, bulk on the common source (no body effect, well at TAIL)
xm1  TRN  INP TAIL TAIL sg13_hv_pmos w=80u l=2u ng=8 $ W/L = 40: gm/Id 23/V at 0.5 uA, near the kit's weak-inversion limit (26/V), so gm1*R(T) drifts only +1.3/-2.3 % over 0..70 C (step law); WL = 160 um2 -> 0.50 mV pair sigma; 8 fingers cut the drain cap on TRN
xm2  TRP  INN TAIL TAIL sg13_hv_pmos w=80u l=2u ng=8 $ matched to xm1
* mirror load: long and narrow, so its gm is low against gm1 (its mismatch enters as dVt*gm3/gm1)
xm3  TRP  TRP VSS  VSS  sg13_hv_nmos w=2u l=10u      $ WL = 20 um2, gm/Id 7/V (gm3/gm1 = 0.34): 0.75 mV input-referred sigma; small gate area keeps the mirror pole (with the pair's drain) near 3.5 MHz, above GBW
xm4  TRN  TRP VSS  VSS  sg13_hv_nmos w=2u l=10u      $ matched to xm3
* second stage
xm6  OUT  TRN VSS  VSS  sg13_hv_nmos w=2u l=1u       $ gm2 25 uS at 2 uA, VGS near the mirror's (systematic offset -0.1 mV); short L keeps its gate cap on TRN at 5 fF (comparator speed), A2 still 41 dB (A1 60 dB)
* compensation: TRN - switch - Rz - Cc - OUT; bottom plate of Cc on the low-impedance OUT
xmsw TRN  CALB CCA VSS  sg13_hv_nmos w=1u l=0.45u    $ Cc switch, on in normal mode: about 2 kOhm at VGS 2.3 V, small beside Rz; 1u wide keeps its junction on TRN small
xmpd CCA  CAL  VSS VSS  sg13_hv_nmos w=0.3u l=0.45u  $ trim mode: grounds the inner node so it cannot be pushed below VSS by OUT's swing
xrz  CCA  CCB  VSS rhigh w=0.5u l=26u                $ nulling resistor 85 kOhm at tt (57k ff_hot, 112k ss_cold): Rz > 1/gm2 (40k) puts a LHP zero near 4 MHz, above GBW; it restores the phase the output pole takes at 500 fF
xcc  CCB  OUT  cap_cmim w=25.8u l=25.8u              $ Cc 1.0 pF: GBW = gm1/Cc about 1.9 MHz at tt (1.4 ss_cold, 2.9 ff_hot), below the output pole at 500 fF and the mirror pole; PM 70 deg at ff_hot, 500 fF
.ends amalf_ea
