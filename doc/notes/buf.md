# amalf_buf: notes

`cells/amalf_buf.spice`, `.subckt amalf_buf VDD VSS INP OUT IB`

The buffer is a two-stage Miller unity-gain follower between the hold node Y and the ADC's 2 pF
sampling capacitor, with an NMOS input pair as the specification asks. Its random offset adds
directly to OUT - VREF after zeroing (design review F3), so the pair and the mirror are sized for
offset, and the compensation is set around them.

## How it works

- IB (1 uA sunk by amalf_bias's IB_BUF) goes into a diode of two PMOS units 8u/4u. A third unit
  feeds 0.5 uA into the NMOS reference diode xmnb (2u/10u), which sets the tail (two units, 1 uA)
  and the output sink (eight units, 4 uA).
- First stage: NMOS pair xm1/xm2, 320u/10u in 32 fingers, in weak inversion at 0.5 uA each. The
  load is a PMOS mirror whose sides are stacks of four 2u/10u devices (a 2u/40u device), each
  segment its own instance so that each gets its own mismatch draw.
- Second stage: PMOS common source xm6 (4u/10u, the W/L of eight mirror stacks) into the eight NMOS
  sink units. With equal inputs xm6 carries its 4 uA at the mirror's VSG, so the first stage
  balances and the systematic offset stays in the microvolts at every corner.
- Compensation: Cc (MIM 75u x 75u, 8.45 pF at tt) in series with Rz (rppd 0.5u x 450u, 229 kOhm at
  tt) from the first-stage output o1 to OUT.
- OUT returns to xm2's gate through vtian, the 0 V probe of the loop benches. In layout it is a wire.

INP sees the gate of xm1 and nothing else. Because the pair's bulk is the substrate, its
gate-to-bulk capacitance (2.5 pF at every corner, in weak inversion) loads Y and is not bootstrapped
by the tail. In hold it adds to the held node's capacitance, which the model bench measures at
8.04 pF at tt. The hold drift falls with it (0.386 mV at tt against 0.59 mV with the PMOS pair).
Note that the ECG signal reaching Y through the 5 pF capacitor is divided down by the same
capacitance, to about 5.0/8.04 = 0.62 of VIN's swing at tt.

The trade is between offset and that capacitance, since both follow the pair's area. Halving the
pair to 160u/10u (a scratch run) gives 1.18 pF of gate-to-bulk capacitance but 0.276 mV of offset
sigma over the same 40 seeds at tt, too close to the 0.3 mV that the buffer is designed for.

## Offset

Every figure comes from `benches/blocks/buf_dc.sp` with the kit's MOS mismatch, seeds 1 to 40:

    for s in $(seq 1 40); do MISMATCH=1 SEED=$s benches/blocks/run benches/blocks/buf_dc.sp CORNER; done

The offset of one draw is the line `buf_dc.offset_mv` (OUT - INP at INP = 1.5 V). The split between
pair and mirror was found by giving every other device of the cell `mm_ok=0` in a scratch copy.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset sigma, 40 seeds, whole buffer | 0.204 mV | 0.203 mV | 0.206 mV |
| offset mean, 40 seeds | -0.050 mV | -0.051 mV | -0.051 mV |
| pair alone, sigma | 0.187 mV | | |
| mirror alone, sigma | 0.076 mV | | |
| systematic offset, no mismatch | -6.6 uV | -5.7 uV | -9.1 uV |

The pair's figure is close to what the kit's threshold mismatch alone gives for 3200 um2 a side
(7 mV um over sqrt(3200 um2), times sqrt(2), 0.175 mV).

## Figures with 2 pF

IB comes from amalf_bias on its own supply, so the buffer's current is I(vdd) alone, IB branch
included. Noise is from `.noise` with `option sparse` and the kit's flicker parameters, an estimate.

| figure | deck | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin | buf_ac.sp | 73.6 deg | 78.1 deg | 67.2 deg |
| phase margin in the whole circuit | loop bench | 75.5 deg | 79.5 deg | 69.8 deg |
| unity-gain frequency | buf_ac.sp | 287 kHz | 198 kHz | 458 kHz |
| gain margin | buf_ac.sp | 26.9 dB | 29.4 dB | 23.4 dB |
| loop gain at 1 Hz | buf_ac.sp | 107.8 dB | 105.0 dB | 110.2 dB |
| gm1 / gm6 | buf_ac.sp | 14.4 / 9.1 uS | 10.8 / 7.8 uS | 21.1 / 11.0 uS |
| Cc / Rz / 1/gm6 | buf_ac.sp | 8.45 pF / 229 k / 110 k | 9.29 pF / 250 k / 128 k | 7.61 pF / 207 k / 91 k |
| nulling zero, 1/(2 pi Cc (Rz - 1/gm6)) | buf_ac.sp | 159 kHz | 140 kHz | 180 kHz |
| gm6/(2 pi CL) | buf_ac.sp | 724 kHz | 620 kHz | 875 kHz |
| xm1 gate-to-bulk capacitance (on Y) | buf_ac.sp | 2.52 pF | 2.53 pF | 2.48 pF |
| OUT - INP, INP from 1.3 to 1.7 V | buf_dc.sp | -6.3 to -7.0 uV | -5.4 to -6.2 uV | -8.5 to -9.8 uV |
| supply current with the IB branch, INP 1.5 V | buf_dc.sp | 6.56 uA | 4.46 uA | 11.23 uA |
| settling of +10 mV / -10 mV to 0.1 mV | buf_step.sp | 3.80 / 3.78 us | 5.00 / 4.96 us | 2.78 / 2.76 us |
| overshoot | buf_step.sp | 0 | 0 | 0 |
| input noise, 1 Hz to 1 kHz (estimate) | buf_noise.sp | 2.43 uV rms | 2.48 uV rms | 2.45 uV rms |
| input noise density at 1 / 10 / 100 / 1000 Hz | buf_noise.sp | 0.90 / 0.26 / 0.084 / 0.047 uV/rtHz | | |

The input range holds at the slow cold corner at 3.0 V: from 1.3 to 1.7 V, which covers the stored
range of 1.4 to 1.6 V with the ECG's millivolts on top, the follower error moves by less than 1 uV.
At INP = 1.5 V the tail sits 0.74 V above VSS (ss_cold) against a VDS,sat of 0.23 V, and o1 and d2 sit
near 1.57 V, so the pair keeps 0.7 V of VDS at INP = 1.6 V.

The nulling zero is placed well below the unity-gain frequency on purpose. The mirror stacks are
slow (large gates, low gm), and the zero's lead is what holds the margin. With Rz at 137 kOhm (rppd
270u long) the zero lands near gm6/CL and the phase margin falls to 47 deg at tt. The price is a
slow closed-loop doublet: a 10 mV step settles to 0.1 mV in 3.8 us at tt, against 2.7 us for the
PMOS-pair buffer before it (same deck, tt).

Supply current is 6.56 uA at tt against the architecture's 8 uA for the buffer. The whole
circuit's VDD current in hold (supply bench, tt) is 14.73 uA, against 14.19 uA with the PMOS-pair
buffer.

The crossings outside the sign-off corners hold too:

| crossing | phase margin (buf_ac.sp) | OUT - INP at 1.3 / 1.5 / 1.7 V (buf_dc.sp) |
|---|---|---|
| ff_3v0 (ff, 3.0 V, 70 C) | 67.4 deg | -11.1 / -13.2 / -22.0 uV |
| ff_wcs (ff devices, wcs passives) | 77.5 deg | |
| ss_bcs (ss devices, bcs passives) | 68.0 deg | -8.2 / -9.0 / -10.2 uV |

## History

- First cut: NMOS pair 40u/4u, PMOS mirror 8u/4u, Cc 1.7 pF. It drew 6.82 uA and settled in
  0.34 us, but its random offset was 1.07 mV sigma over 16 seeds (design review F3), with the pair
  at 0.89 mV and the mirror at 0.49 mV.
- Offset redesign with a PMOS pair 160u/10u in its own well over a degenerated NMOS mirror, Cc
  4.5 pF: 0.26 mV sigma over 16 seeds from a scratch deck, phase margin near 90 deg. It put no
  fixed capacitance on Y, but the specification names an NMOS pair.
- This cell: the NMOS pair at twice that area with a stacked PMOS mirror, Cc 8.45 pF and Rz 229
  kOhm.

## What failed on the way (cause, fix)

- The PMOS-pair cell's comments put its nulling zero near the output pole and gm1 at 13 uS. Its own
  operating point (buf_ac.sp at tt on that cell) gives gm1 10.3 uS and a zero at 369 kHz, below its
  443 kHz unity-gain frequency and far from gm6/CL (1.38 MHz). Fix: buf_ac.sp prints gm1, gm6, Cc,
  Rz, the zero and gm6/CL, and the cell quotes only what those prints show.
- Moving the zero up to gm6/CL to speed the settling (Rz 137 kOhm) cost 27 deg of phase margin, to
  47 deg at tt. Fix: Rz kept at 229 kOhm.

## Open

- Settling is 3.8 us at tt (5.0 us at ss_cold) for a 10 mV step. The architecture gives no settling
  budget for the ADC, so this stands as a reported figure.
- Large-signal steps, the ADC's own kick-back and any layout have not been run.
