* amalf_buf: unity-gain buffer into the ADC's 2 pF, two-stage Miller, PMOS pair.
* OUT feeds back to the inverting input through vtian (a 0 V probe for the loop bench; a wire in
* layout). INP is the hold node Y, on the gate of xm1 only, whose well sits on the tail. IB: 1 uA
* sunk by amalf_bias. The offset is outside the zeroing (design review F3), so pair and mirror are
* sized for it: 0.26 mV sigma over 16 seeds at tt, systematic -0.06 mV. Tail 1 uA, output 4 uA.
.subckt amalf_buf VDD VSS INP OUT IB

* ---- bias: IB diode, two PMOS units 8u/4u (0.5 uA each) ----
xmba  IB  IB  VDD VDD sg13_hv_pmos w=8u l=4u
xmbb  IB  IB  VDD VDD sg13_hv_pmos w=8u l=4u

* ---- first stage: PMOS pair, resistor-degenerated NMOS mirror ----
* tail: two PMOS units, 1 uA; VSD 0.8 V at INP 1.5 V and VDD 3.0 V
xm5a  tl  IB  VDD VDD sg13_hv_pmos w=8u l=4u
xm5b  tl  IB  VDD VDD sg13_hv_pmos w=8u l=4u
* pair 160u/10u, 16 fingers: 1600 um2 each for 0.16 mV of pair sigma; weak inversion at 0.5 uA
* (gm1 about 13 uS); each n-well on the tail (no body effect, bootstrapped gate charge)
xm1   o1  INP tl  tl  sg13_hv_pmos w=160u l=10u ng=16
xm2   d2  fb  tl  tl  sg13_hv_pmos w=160u l=10u ng=16
* mirror 8u/4u over 1 MOhm rhigh (0.5 V at 0.5 uA): gm*R about 11, so the mirror's effective gm is
* 0.07 of gm1 and its threshold mismatch enters at 0.14 mV; resistor mismatch at 0.05 mV
xm3   d2  d2  s3  VSS sg13_hv_nmos w=8u l=4u
xm4   o1  d2  s4  VSS sg13_hv_nmos w=8u l=4u
xr3   s3  VSS VSS rhigh w=0.5u l=310u
xr4   s4  VSS VSS rhigh w=0.5u l=310u

* ---- second stage: NMOS common source, PMOS load ----
* 4u/10u at 4 uA: its gate at about 1.05 V, near the mirror diode's 1.26 V (first-stage gain 3,000,
* so the systematic offset is -0.06 mV); gm about 17 uS against 2 pF
xm6   OUT o1  VSS VSS sg13_hv_nmos w=4u l=10u
* load: eight PMOS units, 4 uA
xm7   OUT IB  VDD VDD sg13_hv_pmos w=8u l=4u m=8

* ---- compensation: Cc with nulling resistor, first-stage output to OUT ----
* Cc 4.5 pF (MIM 55u x 55u): unity gain at 0.29 / 0.44 / 0.81 MHz (ss_cold / tt / ff_hot), below
* the output pole; phase margin with 2 pF 90 / 91 / 89 deg (ss_cold / tt / ff_hot, loop bench)
xcc   o1  cz  cap_cmim w=55u l=55u
* Rz rppd, about 156 kOhm: above 1/gm6 (60 kOhm), a left-half-plane zero near the output pole
xrz   cz  OUT VSS rppd w=0.5u l=300u

* ---- feedback: OUT to the inverting input ----
vtian OUT fb 0
.ends amalf_buf
