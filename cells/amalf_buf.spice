* amalf_buf: unity-gain buffer from the hold node Y into the ADC's 2 pF, two-stage Miller, NMOS pair.
.subckt amalf_buf VDD VSS INP OUT IB

* bias: IB diode, PMOS units 8u/4u at 0.5 uA
xmba  IB  IB  VDD VDD sg13_hv_pmos w=8u l=4u
xmbb  IB  IB  VDD VDD sg13_hv_pmos w=8u l=4u
xmbc  nb  IB  VDD VDD sg13_hv_pmos w=8u l=4u

* NMOS reference and tail, units 2u/10u at 0.5 uA
xmnb  nb  nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm5a  tl  nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm5b  tl  nb  VSS VSS sg13_hv_nmos w=2u l=10u

* input pair
* The offset is outside the zeroing, so the pair is sized for it. At 3200 um2 a side it gives
* 0.19 mV of input sigma on its own (40 seeds at tt), in weak inversion with gm1 14.4 uS at tt
* (10.8 uS ss_cold, 21.1 uS ff_hot). The bulk is the substrate, so xm1 hangs 2.5 pF of gate-to-bulk
* capacitance on Y at tt, which the tail cannot bootstrap. INP sees this one gate and nothing else.
xm1   o1  INP tl  VSS sg13_hv_nmos w=320u l=10u ng=32
xm2   d2  fb  tl  VSS sg13_hv_nmos w=320u l=10u ng=32

* PMOS mirror, each side four 2u/10u in series (2u/40u)
* The long, narrow stack keeps the mirror's gm low against gm1, so its mismatch adds 0.08 mV of
* input sigma (40 seeds at tt). Each segment is its own instance with its own draw.
xm3a  p3a d2  VDD VDD sg13_hv_pmos w=2u l=10u
xm3b  p3b d2  p3a VDD sg13_hv_pmos w=2u l=10u
xm3c  p3c d2  p3b VDD sg13_hv_pmos w=2u l=10u
xm3d  d2  d2  p3c VDD sg13_hv_pmos w=2u l=10u
xm4a  p4a d2  VDD VDD sg13_hv_pmos w=2u l=10u
xm4b  p4b d2  p4a VDD sg13_hv_pmos w=2u l=10u
xm4c  p4c d2  p4b VDD sg13_hv_pmos w=2u l=10u
xm4d  o1  d2  p4c VDD sg13_hv_pmos w=2u l=10u

* second stage: PMOS common source, 4 uA from eight NMOS units
* xm6 has the W/L of eight mirror stacks (0.4), so it carries 8x the mirror current at the
* mirror's VSG and the first stage balances. At tt o1 sits 16.5 mV below d2, a systematic offset of
* -6.6 uV. A single 10u device keeps o1's capacitance low, gm6 9.1 uS at tt.
xm6   OUT o1  VDD VDD sg13_hv_pmos w=4u l=10u
xm7a  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm7b  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm7c  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm7d  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm7e  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm7f  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm7g  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u
xm7h  OUT nb  VSS VSS sg13_hv_nmos w=2u l=10u

* compensation: Cc with nulling resistor, o1 to OUT
* Cc 8.45 pF and Rz 229 kOhm at tt. Rz is above 1/gm6 (110 kOhm), so the zero is in the left half
* plane at 159 kHz, below the 0.29 MHz unity-gain frequency and the output pole gm6/CL (0.72 MHz).
* It sits that low on purpose because its lead is what holds the margin. With Rz at 137 kOhm the
* zero lands near gm6/CL (0.69 MHz) and the margin falls from 74 to 47 deg at tt.
xcc   o1  cz  cap_cmim w=75u l=75u
xrz   cz  OUT VSS rppd w=0.5u l=450u

* feedback, and the loop probe of the loop bench (a wire in layout)
vtian OUT fb 0
.ends amalf_buf
