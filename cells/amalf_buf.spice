* amalf_buf: two-stage Miller unity-gain buffer, NMOS input pair, nulling resistor.
* OUT is fed back to the inverting input inside the block, through vtian (a 0 V probe
* that benches/blocks/buf_ac.sp drives for Tian's double injection; a wire in layout).
* INP is the hold node: it reaches only the gate of xm1 (no junction, no DC path).
* IB: 1 uA sunk by amalf_bias, taken by the diode xmba/xmbb.
* Currents at tt (I_B nominal): IB 1 uA, NMOS reference 0.5 uA, tail 1 uA, output 4 uA.
* Systematic offset near zero by construction: every PMOS unit (8u/4u) and every NMOS
* sink unit (2u/4u) runs at 0.5 uA, so the second stage's gate sits at the diode xm3's
* VSG when the inputs are equal. The 2 pF ADC sampling capacitor is in the bench.
.subckt amalf_buf VDD VSS INP OUT IB

* ---- bias: IB diode and NMOS reference ----
xmba  IB  IB  VDD VDD sg13_hv_pmos w=8u l=4u   ; IB diode, 2 PMOS units (1 uA)
xmbb  IB  IB  VDD VDD sg13_hv_pmos w=8u l=4u
xmbc  nb  IB  VDD VDD sg13_hv_pmos w=8u l=4u   ; 1 unit: 0.5 uA to the NMOS reference
xmnb  nb  nb  VSS VSS sg13_hv_nmos w=2u l=4u   ; NMOS reference diode, 1 sink unit (Vov ~0.3 V)

* ---- first stage: NMOS pair, PMOS mirror load ----
* tail: 2 sink units, 1 uA; VDS about 0.7 V at INP = 1.4 V
xm5a  tl  nb  VSS VSS sg13_hv_nmos w=2u l=4u
xm5b  tl  nb  VSS VSS sg13_hv_nmos w=2u l=4u
* input pair 40u/4u: near weak inversion at 0.5 uA (gm about 12 uS); 160 um2 each
* against flicker noise. INP on xm1 (output side), OUT fed back to xm2 (diode side).
xm1   o1  INP tl  VSS sg13_hv_nmos w=40u l=4u
xm2   d2  fb  tl  VSS sg13_hv_nmos w=40u l=4u
* mirror load: PMOS units at 0.5 uA, L = 4u for low flicker gain into the input
xm3   d2  d2  VDD VDD sg13_hv_pmos w=8u l=4u
xm4   o1  d2  VDD VDD sg13_hv_pmos w=8u l=4u

* ---- second stage: PMOS common source, NMOS sink ----
* 8 PMOS units in one device (4 uA at the diode's VSG); gm about 45 uS against 2 pF
xm6   OUT o1  VDD VDD sg13_hv_pmos w=64u l=4u ng=8
* 8 sink units (4 uA)
xm7   OUT nb  VSS VSS sg13_hv_nmos w=16u l=4u ng=2

* ---- compensation: Cc with nulling resistor, first-stage output to OUT ----
* Cc 1.7 pF: unity-gain frequency gm1/(2 pi Cc) about 1.2 MHz, below the output pole
xcc   o1  cz  cap_cmim w=34u l=34u
* Rz rppd, about 52 kOhm: above 1/gm6, puts the Miller zero in the left half plane near
* the output pole (phase margin 63 to 72 deg over the corners)
xrz   cz  OUT VSS rppd w=0.5u l=100u

* ---- feedback: OUT to the inverting input ----
vtian OUT fb 0
.ends amalf_buf
