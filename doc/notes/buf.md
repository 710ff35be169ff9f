# amalf_buf: notes

The buffer was redesigned for offset after the review of the first cut (design review F3): the first
cut's random offset, 1.07 mV sigma, sat outside the zeroing. The cell (`cells/amalf_buf.spice`) gives
the sizes and their reasons; the figures of the redesign:

| figure | run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin with 2 pF | loop bench (sign-off) | 90.8 deg | 89.9 deg | 89.2 deg |
| offset sigma, 16 seeds, buffer alone | scratch deck of the redesign (hv MOS mismatch) | 0.26 mV | | |
| systematic offset, no mismatch | the same | -0.06 mV | -0.05 mV | -0.06 mV |
| supply current, buffer alone | the same | 6.0 uA | 4.1 uA | 10.3 uA |
| residual after zeroing over 40 draws, mean plus 3 sigma | bench residual_mc | 0.98 mV | | |

The first cut's notes follow; its figures are of the NMOS-input design.

# amalf_buf: notes (first cut, schematic)

`cells/amalf_buf.spice`, `.subckt amalf_buf VDD VSS INP OUT IB`

## What it does

Two-stage Miller unity-gain buffer between the hold node Y and the ADC's 2 pF sampling capacitor.

- IB (1 uA sunk by amalf_bias's IB_BUF) is taken by a diode of two PMOS units (xmba, xmbb); one
  more unit (xmbc) feeds 0.5 uA into the NMOS reference diode xmnb.
- First stage: NMOS pair xm1/xm2 (40u/4u, near weak inversion at 0.5 uA, gm1 about 13 uS at tt) on
  a 1 uA tail (two NMOS sink units), PMOS mirror load xm3/xm4. INP drives xm1 only: the hold node
  sees one gate and nothing else (DC current into INP at the numerical floor, 3.5e-18 A).
- Second stage: PMOS common source xm6 (8 PMOS units, 4 uA) with an NMOS sink xm7 (8 units).
- Every PMOS unit (8u/4u) and every NMOS sink unit (2u/4u) runs at 0.5 uA, so with equal inputs
  xm6's gate sits at xm3's VSG: the systematic offset is near zero at every corner by construction.
- Compensation: Cc 1.7 pF (MIM 34u x 34u) in series with Rz (rppd 0.5u x 100u, about 52 kOhm,
  above 1/gm6 so the zero is in the left half plane near the output pole), from the first-stage
  output to OUT.
- OUT is fed back to xm2's gate inside the block through vtian, a 0 V source used as the loop
  probe by buf_ac.sp. In layout it is a wire (LVS must short it).

Currents at tt: 1 (IB) + 0.5 (reference) + 1 (tail) + 4 (output) = 6.5 uA nominal; 6.82 uA measured.

## Figures (2 pF load; IB from amalf_bias on its own supply, so the buffer's current is alone in I(vdd))

| figure | deck | tt (3.3 V, 27 C) | ss_cold (3.0 V, 0 C) | ff_hot (3.6 V, 70 C) |
|---|---|---|---|---|
| phase margin | buf_ac.sp | 68.8 deg | 72.4 deg | 62.8 deg |
| unity-gain frequency | buf_ac.sp | 1.16 MHz | 0.80 MHz | 1.88 MHz |
| gain margin | buf_ac.sp | 17.5 dB | 20.0 dB | 14.2 dB |
| DC gain (loop gain at 1 Hz) | buf_ac.sp | 110.9 dB | 110.9 dB | 109.9 dB |
| OUT - INP at INP = 1.4 / 1.5 / 1.6 V | buf_dc.sp | -7.5 / -7.5 / -7.6 uV | -6.9 / -6.9 / -7.0 uV | -9.4 / -9.3 / -9.3 uV |
| supply current with the IB branch (INP 1.5 V) | buf_dc.sp | 6.82 uA | 4.64 uA | 11.64 uA |
| IB received | buf_dc.sp | 1.001 uA | 0.681 uA | 1.711 uA |
| settling of +10 mV / -10 mV to 0.1 mV | buf_step.sp | 0.34 / 0.32 us | 0.62 / 0.59 us | 0.41 / 0.41 us |
| overshoot up / down | buf_step.sp | 0 / 0.004 mV | 0 / 0 mV | 0.46 / 0.52 mV |
| input noise 1 Hz to 1 kHz, integrated (ESTIMATE) | buf_noise.sp | 8.70 uV rms | 8.71 uV rms | 8.92 uV rms |
| input noise density at 1 / 10 / 100 / 1000 Hz (tt) | buf_noise.sp | 3.7 / 1.06 / 0.31 / 0.105 uV/rtHz | | |

Phase margin by Tian's double injection with the loop closed (not broken): run u puts 1 V AC in
vtian (+ at OUT), run v puts 1 A AC into OUT; with Vx = V(OUT) and Ix = I(vtian),
T = -1/(1 - 1/(2*(Ix_u*Vx_v - Vx_u*Ix_v) + Vx_u + Ix_v)). The formula and the probe's polarity were
checked on a toy loop with a known T (a transconductor into an RC node, loaded on both sides): the
magnitude and phase agreed to print precision.

The noise figure is from `.noise` with `option sparse` (KLU breaks .noise), with the kit's flicker
parameters and the bias block's noise included; the poly resistors do make noise in this ngspice
(rhigh 341 kOhm and rppd 52 kOhm gave their 4kTR values in a scratch check). It is an estimate.

Budget: 6.82 uA of 8 uA at tt. At INP = 1.4 V and ss_cold the tail node sits at 0.63 V against a
VDS,sat of 0.15 V for the tail devices (scratch print of the buf_dc deck).

## What failed on the way (cause, fix)

- First cut (PMOS units 4u/2u, pair 20u/2u): 17 uV rms input noise over 1 Hz to 1 kHz, the pair and
  the mirror load about equal -> pair 40u/4u and PMOS units 8u/4u (same L everywhere so the offset
  stays balanced): 8.7 uV rms.
- That bigger second stage put more capacitance on the first-stage output: phase margin fell to
  44 / 49 / 37 deg -> Cc 1.2 to 1.7 pF and Rz 31 to 52 kOhm: 69 / 72 / 63 deg.
- 10 output units (5 uA) gave 7.95 uA, too close to the 8 uA budget -> 8 units (4 uA), 6.82 uA.
- `option sparse` written as a netlist line stopped ngspice ("Unable to find definition of
  model") -> put in the .control section.

## Open

- Random offset (not asked, not in the plan's budget, which holds only systematic offset and finite
  gain at 0.3 mV): 1.06 mV sigma over 20 mismatch seeds at tt (MISMATCH=1 SEED=1..20 on buf_dc.sp,
  kit MOS mismatch only), mean 0.11 mV. It is not trimmed and adds directly to |OUT - VREF| at the
  ADC. The lead should decide whether the residual-error row has to carry it; halving it costs about
  four times the pair and mirror area and the phase margin that goes with it.
- Noise is not specified; 8.7 uV rms (1 Hz to 1 kHz) is an estimate from the kit's flicker model.
- vtian is a 0 V source in the cell (the loop probe).
- Not run: large-signal input steps (only +/-10 mV), the buffer inside amalf_ana, any layout.
