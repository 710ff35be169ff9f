# Trim DAC (amalf_trimdac)

`cells/amalf_trimdac.spice`,
`.subckt amalf_trimdac VDD VSS IREF D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B IOP ION CAL CALB`

The trim DAC is a 5-bit current DAC that steers unit currents between the two first-stage nodes of
one error amplifier. The core has one for each EA (DAC1 on EA1, DAC2 on EA2). Every device is an hv
PMOS with its well on VDD, so VSS serves only to dump the shift unit outside trim.

| port | function |
|---|---|
| IREF | reference input, sinks I_DREF from amalf_bias (IDAC1 or IDAC2) |
| D4..D0, D4B..D0B | code and its complement, 3.3 V logic from the level shifters |
| IOP | to the EA's TRP (raises OUT) |
| ION | to the EA's TRN (lowers OUT) |
| CAL, CALB | trim mode of this DAC's EA |

## Operation

I_DREF (VREF/R_D, 125 nA at tt) flows through 42 diode-connected unit PMOS in parallel, each its own
instance. The unit current is therefore I_unit = I_DREF/42, 2.97 nA at tt.

31 output units mirror the reference, one for D0, two for D1, four for D2, eight for D3 and sixteen
for D4. The units of bit k share a drain node NBk, and a pair of PMOS switches steers that node to
IOP (gate DkB, on when Dk is high) or to ION (gate Dk, on when Dk is low). Code k thus puts k units
on IOP and 31 - k units on ION.

One code step moves one unit from ION to IOP, which is 2 I_unit between the EA's nodes. At the EA
that is a step of 2 I_unit/gm1 in the follower error:

    OUT - INP = Vos + (k - 15.5) * 2 * I_unit / gm1

The step is 0.51 to 0.53 mV over the corners on the bias block, and codes 0 to 31 cover -8 to +8 mV
around the EA's own offset. A higher code gives a higher OUT.

**Under CAL** one more unit (xh) goes to ION, and outside trim it goes to VSS. One unit on ION alone
is half a step, so the EA read as a comparator trips half a step below the follower's zero. The SAR
keeps the highest code whose comparator reading is low, and with this shift that is the code nearest
zero follower error. The unit flows in both modes, so the load on IREF does not change with CAL.

## Sizes

| device | size | reason |
|---|---|---|
| reference units xr0..xr41 | 42 PMOS 2u/10u, diode-connected | 42 rather than 32 units, because the kit's hv PMOS pair reaches gm1/I_B = 23/V, not the 30/V that a 0.5 mV step with I_DREF/32 assumes. With 32 units the step would be 0.65 mV. Their mismatch averages over 42 and gives a gain error only. |
| output units xu0_0..xu4_15 | 31 PMOS 2u/10u | L = 10 um is the longest the kit's model covers. At about 3 nA the unit is in weak inversion (gm/Id about 23/V), where the current sigma, sigma(Vt)/(n VT), falls with gate area. 2u/10u gives about 2 %. A 0.3u/10u unit stays in moderate inversion and gives 3.6 %. A 4u/10u unit would give about 1.6 % at twice the gate load on IREF. |
| shift unit xh | PMOS 2u/10u | a whole unit is half a step. It has its own mismatch draw, and its 2 % sigma is 1 % of a step. |
| steering switches xsp0..xsp4, xsn0..xsn4 | PMOS 0.5u/0.4u | minimum L and a small W put little junction and gate charge on the EA nodes. The on switch carries at most 16 units (48 nA at tt) in weak inversion. |
| shift switches xhsn (to ION, gate CALB), xhsd (to VSS, gate CAL) | PMOS 0.5u/0.4u | matched to the steering switches |

The units keep more than 1.5 V across them, so they stay saturated whatever the EA node voltage
(0.70 to 0.84 V over the corners, `ea_ac.sp`). R_D in the bias block is 35.5 units of R_B's
segment, which sets the step to at least 16/31 mV, so that 31 half-steps either side of mid-code
reach 8 mV (bias notes, "Sizes").

In layout the 74 units of each DAC (reference, output and shift units) sit in one array of 16 columns
with dummies around it, each bit and the reference placed as point-symmetric pairs about the array's
centre. The switches sit in a row under the array (the drawn core's notes, `layout/README.md`).

## Figures

**The DAC alone.** `benches/blocks/dac_dc.sp` sinks I_DREF(T) = 120 nA/R(T) from IREF (rhigh's
temperature law), holds IOP at 0.83 V and ION at 0.72 V, keeps CAL low, and sweeps the code from 0
to 31 at the corner's temperature. Its 120 nA is 4 % below the bias block's I_DREF at tt (pending
item `trim_law_block_decks`, `signoff/pending`). The ratios and the mismatch figures do not depend on
it.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_unit, mean of (IOP + ION)/31 (nA) | 2.864 | 2.691 | 3.168 |
| IOP at code 31 (nA) | 88.80 | 83.43 | 98.21 |
| off-switch leakage, IOP at code 0 (pA) | 0.03 | 0.002 | 5.1 |
| worst DNL / INL, no mismatch (LSB) | 0.0006 / 0.0003 | 0.0006 / 0.0003 | 0.0004 / 0.0002 |
| worst DNL over seeds 1 to 20, and the mean of the 20 worsts (LSB) | 0.22, 0.12 | 0.24, 0.13 | 0.19, 0.10 |
| worst INL over seeds 1 to 20 (LSB) | 0.15 | 0.17 | 0.13 |
| unit sigma from D0's current over seeds 1 to 20 (%) | 2.1 | 2.3 | 1.8 |
| supply, reference and 32 units (uA) | 0.212 | 0.199 | 0.234 |
| IREF below VDD, the pin's compliance (V) | 0.60 | 0.68 | 0.49 |

The mismatch runs were

    for s in $(seq 1 20); do MISMATCH=1 SEED=$s benches/blocks/run benches/blocks/dac_dc.sp CORNER; done

At tt the sigma of bit k's current relative to 2^k units is 2.1, 1.6, 0.9, 0.65 and 0.38 % for D0 to
D4, close to the unit sigma over sqrt(2^k).

**On the bias block.** `benches/blocks/bias_dc.sp` gives I_DREF = 124.9, 93.9 and 184.0 nA at tt,
ss_cold and ff_hot, so I_unit is 2.97, 2.24 and 4.38 nA. Each DAC then draws 74 I_unit, 0.22 uA at
tt. The step with the EA on the bias block is 0.516, 0.510 and 0.532 mV (`ea_range.sp`), and it moves
by -0.46 % and +0.77 % from 27 C to 0 and 70 C at tt (`bias_dc.sp`). The EA notes give the
follower error against the code, the DNL in steps and the trim of -8 and +8 mV.

**In the circuit.** The regulation bench finds code 16 for both EAs at tt with no mismatch, which is
the nearest code (follower errors -0.341 and +0.153 mV at codes 15 and 16, Design failures, "Error
amplifier and trim DAC"). At power-up the 74 unit gates on IREF are charged through the bias's IDAC
sink, and the start-up bench reads 0 % error at 100 us at every corner (README, "Results").

## Not covered

- the transient when a code changes (codes change only inside a sample phase and are static in hold)
- mismatch of the DAC together with the bias block's own mismatch
