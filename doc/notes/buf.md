# Buffer (amalf_buf)

`cells/amalf_buf.spice`, `.subckt amalf_buf VDD VSS INP OUT IB`

The buffer is a two-stage Miller unity-gain follower with an NMOS input pair. It carries the held
node Y to the ADC's 2 pF sampling capacitor. Its random offset adds directly to OUT - VREF after
zeroing, because the buffer sits outside the zeroing loop (review table, F3). The pair and the
mirror are therefore sized for offset, and the compensation is set around them.

| port | function |
|---|---|
| INP | input, on Y |
| OUT | output to the ADC, 2 pF |
| IB | bias input, sinks 2 I_B from amalf_bias's IB_BUF (1.003 uA at tt) |
| VDD, VSS | 3.0 to 3.6 V supply |

## Operation

IB flows into a diode of two PMOS units. A third unit feeds I_B (0.5 uA at tt) into the NMOS
reference diode xmnb, which sets the tail (two units, 1 uA) and the output sink (eight units, 4 uA).

The first stage is the NMOS pair xm1/xm2 in weak inversion at 0.5 uA each, with a PMOS mirror whose
sides are stacks of four long devices. The second stage is the PMOS common source xm6 into the eight
NMOS sink units. xm6 has the W/L of eight mirror stacks, so with equal inputs it carries its 4 uA at
the mirror's VSG and the first stage balances. At tt o1 then sits 16.5 mV below d2, which is a
systematic offset of -6.6 uV.

Cc in series with Rz runs from the first-stage output o1 to OUT. Rz is above 1/gm6, so the nulling
zero lies in the left half plane at 159 kHz at tt, below the 287 kHz unity-gain frequency and the
output pole gm6/CL at 725 kHz. The zero sits that low on purpose. The mirror stacks are slow (large
gates, low gm), and the phase the zero adds is what holds the margin. With Rz at 137 kOhm the zero
lands near gm6/CL and the margin falls from 74 to 47 deg at tt. The price of the low zero is a slow
closed-loop doublet: a 10 mV step settles to 0.1 mV in 3.8 us at tt.

OUT returns to xm2's gate through the 0 V source vtian, the probe of the loop benches, which is a
wire in layout.

**Load on the held node.** INP sees the gate of xm1 and nothing else. The pair's bulk is the
substrate, so its gate-to-bulk capacitance (about 2.5 pF at every corner, in weak inversion) loads Y,
and the tail cannot bootstrap it. In hold it adds to the held node's capacitance, which is about 8 pF
in all (the model bench's C_hold, 8.04 pF at tt, on a netlist without amalf_ana's estimated wire
loads). The ECG signal reaches Y through the 5 pF hold capacitor and is divided by the same
capacitance, so OUT carries about 5/8 of VIN's swing (5.0/8.04 = 0.62 at tt).

## Sizes

| device | size | reason |
|---|---|---|
| xm1, xm2 (input pair) | NMOS 320u/10u, 32 fingers | 3200 um2 a side for offset. The kit's threshold mismatch alone gives 7 mV um x sqrt(2) / sqrt(3200 um2) = 0.175 mV. Weak inversion at 0.5 uA, gm1 14.4 uS at tt. |
| xm3a..d, xm4a..d (mirror) | PMOS 2u/10u, four in series a side (2u/40u) | long and narrow, so the mirror's gm is low against gm1 and its mismatch adds about 0.08 mV input-referred. Each segment is its own instance with its own mismatch draw. |
| xm6 (second stage) | PMOS 4u/10u | the W/L of eight mirror stacks (0.4), so the first stage balances. A single 10 um device keeps o1's capacitance low (gm6 9.1 uS at tt). |
| xm7a..h (output sink) | NMOS 2u/10u, eight units | 4 uA |
| xmnb, xm5a, xm5b (reference, tail) | NMOS 2u/10u | 0.5 uA reference, 1 uA tail |
| xmba, xmbb, xmbc (IB diode and copy) | PMOS 8u/4u | two units take IB, the third gives 0.5 uA to xmnb |
| xcc (Cc) | cap_cmim 75u x 75u | 8.45 pF at tt |
| xrz (Rz) | rppd 0.5u x 450u | 229 kOhm at tt, above 1/gm6 (110 kOhm) |

The pair's area trades offset against the capacitance on Y, since both follow it. A 160u/10u pair
would hang 1.18 pF on Y but give 0.276 mV of offset sigma over 40 seeds at tt (on a copy of the cell),
too close to the 0.3 mV that the buffer is designed for.

## Offset

`benches/blocks/buf_dc.sp` takes IB from amalf_bias on its own supply and prints OUT - INP at
INP = 1.5 V as `buf_dc.offset_mv`. The mismatch runs draw the kit's MOS mismatch in every device of
the deck, the bias block included:

    for s in $(seq 1 40); do MISMATCH=1 SEED=$s benches/blocks/run benches/blocks/buf_dc.sp CORNER; done

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset sigma, seeds 1 to 40 (mV) | 0.168 | 0.170 | 0.167 |
| offset mean, seeds 1 to 40 (mV) | -0.009 | -0.006 | -0.015 |
| largest offset, seeds 1 to 40 (mV) | 0.340 | 0.334 | 0.351 |
| systematic offset, no mismatch (uV) | -6.6 | -5.7 | -9.1 |

A seed gives the same draw at every corner, so the three columns move together. Forty draws fix a
sigma to about 11 % (one standard error), and the estimate from the areas is about 0.19 mV (pair
0.175 mV, mirror 0.08 mV). The seeds draw the bias block's devices first, so a change in the bias
block's device count moves every seed's draw.

## Figures with 2 pF

| figure | deck | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin | buf_ac | 73.6 deg | 78.1 deg | 67.2 deg |
| unity-gain frequency | buf_ac | 287 kHz | 198 kHz | 458 kHz |
| gain margin | buf_ac | 26.8 dB | 29.4 dB | 23.3 dB |
| loop gain at 1 Hz | buf_ac | 107.8 dB | 105.0 dB | 110.2 dB |
| gm1 / gm6 | buf_ac | 14.4 / 9.1 uS | 10.8 / 7.8 uS | 21.1 / 11.0 uS |
| Cc / Rz / 1/gm6 | buf_ac | 8.45 pF / 229 k / 110 k | 9.29 pF / 250 k / 128 k | 7.61 pF / 207 k / 91 k |
| nulling zero, 1/(2 pi Cc (Rz - 1/gm6)) | buf_ac | 159 kHz | 140 kHz | 180 kHz |
| output pole gm6/(2 pi CL) | buf_ac | 725 kHz | 621 kHz | 876 kHz |
| xm1 gate-to-bulk capacitance, on Y | buf_ac | 2.52 pF | 2.53 pF | 2.48 pF |
| OUT - INP, INP from 1.3 to 1.7 V | buf_dc | -6.3 to -7.0 uV | -5.4 to -6.2 uV | -8.6 to -9.8 uV |
| supply current with the IB branch, INP 1.5 V | buf_dc | 6.57 uA | 4.47 uA | 11.25 uA |
| settling of +10 mV / -10 mV to 0.1 mV | buf_step | 3.80 / 3.78 us | 5.00 / 4.97 us | 2.78 / 2.76 us |
| overshoot | buf_step | 0 | 0 | 0 |
| input noise, 1 Hz to 1 kHz (estimate) | buf_noise | 2.43 uV rms | 2.48 uV rms | 2.45 uV rms |
| input noise density at 1 / 10 / 100 / 1000 Hz | buf_noise | 0.90 / 0.26 / 0.084 / 0.047 uV/rtHz | | |

Each deck runs as `benches/blocks/run benches/blocks/DECK.sp CORNER`, with IB from amalf_bias on its
own supply, so the buffer's supply current is I(VDD) alone, IB branch included. The noise comes from
`.noise` with `option sparse` and the kit's flicker parameters, and is an estimate.

The input range holds at the slow cold corner at 3.0 V. From 1.3 to 1.7 V, which covers the stored
range of 1.4 to 1.6 V with the ECG's millivolts on top, the follower error moves by less than 1 uV
and stays within 10 uV. At INP = 1.5 V the tail sits 0.74 V above VSS (ss_cold) against a VDS,sat of
0.23 V, and o1 and d2 sit near 1.57 V, so the pair keeps 0.7 V of VDS at INP = 1.6 V.

The supply current is 6.57 uA at tt, against the buffer's budget of 8 uA.

The buffer holds at the crossings outside the sign-off corners too:

| crossing | phase margin (buf_ac) | OUT - INP at 1.3 / 1.5 / 1.7 V (buf_dc) |
|---|---|---|
| ff_3v0 (ff, 3.0 V, 70 C) | 67.3 deg | -11.1 / -13.2 / -22.2 uV |
| ff_wcs (ff devices, wcs passives) | 77.5 deg | |
| ss_bcs (ss devices, bcs passives) | 68.0 deg | -8.2 / -9.0 / -10.2 uV |

In the whole circuit the loop bench gave a buffer phase margin of 75.5, 79.5 and 69.8 deg at tt,
ss_cold and ff_hot, and the supply bench 14.73 uA of VDD current in hold at tt. Both runs were made on
a netlist without the stacked bias devices and without amalf_ana's estimated wire loads, and have not
been repeated on the present one.

## Not covered

- a settling budget: none is set for the ADC, so the 3.8 us at tt (5.0 us at
  ss_cold) stands as a reported figure
- large-signal steps, the ADC's own kick-back, and the buffer's layout
