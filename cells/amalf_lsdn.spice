* amalf_lsdn: 3.3 V to 1.2 V level shifter for the trim comparator's read-back (CMP1, CMP2).
* IN is an EA output: rail to rail under trim, but about 1.5 V in sample and hold (R3). The first
* stage is an inverter of hv devices on VDDD: with IN at 1.5 V its PMOS has VGS = VDDD - 1.5 V > 0
* and is off, so for any input from 0 to VDD no path from VDDD to VSS conducts (no static current).
* Its switching point is about one NMOS threshold (0.5 to 0.7 V). The second stage, on the low side,
* restores the polarity: OUT = 1 when the EA output is high.
.subckt amalf_lsdn VDDD VSS IN OUT
* hv input inverter: hv gates take the 3.3 V swing; the PMOS is wide enough to pull up against a
* minimum NMOS at VDDD 1.08 V with a weak |VGS|
xp1 N1 IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u
xn1 N1 IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* low-side inverter, 1.2 V core devices
xp2 OUT N1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xn2 OUT N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends amalf_lsdn
