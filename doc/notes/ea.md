# Error amplifier (amalf_ea)

`cells/amalf_ea.spice`, `.subckt amalf_ea VDD VSS INP INN OUT IB TRP TRN CAL CALB`

The error amplifier is a two-stage Miller amplifier with a nulling resistor. EA1 and EA2 are two
instances of it in the core. In hold each works as a unity follower in a regulation loop. INP is on
the held node (X for EA1, Y for EA2, about 1.5 V), INN is tied to OUT outside the block, and OUT
drives the far terminal (A or B, through S6 or S7) and the n-well (W1 or W2) of the hold-side PMOS
switches. Its input offset therefore appears across every switch on the held node, which is why it
is trimmed.

## Operation

| port | function |
|---|---|
| INP, INN | non-inverting and inverting inputs, PMOS gates |
| OUT | output, EO1 or EO2 in the core |
| IB | bias input, sinks I_B (0.50 uA at tt, 0.34 uA at ss_cold, 0.86 uA at ff_hot from amalf_bias) |
| TRP | the mirror's diode node (drain of the INN device). Current in raises OUT. |
| TRN | the first-stage output (drain of the INP device). Current in lowers OUT. |
| CAL, CALB | trim mode when CAL is high (3.3 V logic) |

**Follower.** With CAL low the amplifier is compensated by Cc and Rz from TRN to OUT and follows INP
with an error of about -0.1 mV at mid-code (the systematic offset of the second stage). The input
pair runs at I_B a device, with a tail of 2 I_B. The second stage runs at 4 I_B.

**Trim.** The trim DAC's IOP goes to TRP and its ION to TRN, so a higher code raises OUT. With k
units on TRP and 31 - k on TRN the follower error is

    OUT - INP = Vos + (k - 15.5) * 2 * I_unit / gm1

where I_unit = I_DREF/42 (trim DAC notes). The step, 2 I_unit/gm1, is 0.51 to 0.53 mV over the
corners.

**Comparator.** With CAL high (CALB low) the Cc switch opens and a small NMOS grounds the inner node
of the compensation branch, so OUT's swing cannot pull that node below VSS. The amplifier is then an
uncompensated comparator that swings rail to rail, read through amalf_lsdn at about 0.6 V. Cc and Rz
stay on OUT as a 1 pF load to ground. In the core INN is switched onto the sensed node under CAL, so
the comparator reads the sign of the follower error (shifted by the DAC's half step under CAL).

**Return to the follower.** When CAL falls the inner node of the compensation branch starts at 0 V,
so OUT makes a swing of about 1.5 V and settles within 3 us. This happens inside the sample phase,
and the controller keeps the wells at VDD while it lasts.

## Sizes

| device | size | reason |
|---|---|---|
| xm1, xm2 (input pair) | PMOS 80u/2u, 8 fingers, well on the common source | W/L 40 at I_B keeps the pair near weak inversion (gm/Id 23/V at tt, the kit's limit is about 26/V), so the step follows the bias block's law. 160 um2 a side gives 0.50 mV of pair sigma. Eight fingers cut the drain capacitance on TRN. |
| xm3, xm4 (mirror) | NMOS 2u/10u | long and narrow, so gm3/gm1 is 0.34 and its mismatch adds 0.75 mV input-referred. The small gate keeps the mirror pole near 3.5 MHz, above the GBW. |
| xm6 (second stage) | NMOS 2u/1u at 4 I_B | gm2 25 uS at 2 uA. Its VGS is near the mirror's, so the systematic offset is -0.1 mV. The short L keeps its gate load on TRN at 5 fF for comparator speed, with 41 dB of gain left. |
| xmb, xm5, xm7 (bias) | PMOS 2u/4u, 1, 2 and 4 units | IB diode, tail 2 I_B, second-stage load 4 I_B. L = 4 um for output resistance. The diode's VSG (0.91 to 0.94 V) is the IB pin's compliance. |
| xmsw (Cc switch, gate CALB) | NMOS 1u/0.45u | about 2 kOhm on, small beside Rz, with a small junction on TRN |
| xmpd (gate CAL) | NMOS 0.3u/0.45u | grounds the inner node of the compensation in trim |
| xrz (Rz) | rhigh 0.5u x 26u, 85 kOhm at tt (112 k ss_cold, 57 k ff_hot) | above 1/gm2 (40 kOhm), so the zero lies in the left half plane near 4 MHz, where it restores the phase the output pole takes at 500 fF |
| xcc (Cc) | cap_cmim 25.8u x 25.8u, 1.0 pF, bottom plate on OUT | GBW = gm1/Cc of about 1.9 MHz at tt, below the output pole at 500 fF and the mirror pole |

The offset by hand, from the kit's threshold mismatch:

- pair: 4.5 mV um x sqrt(2) / sqrt(160 um2) = 0.50 mV
- mirror: 7 mV um x sqrt(2) / sqrt(20 um2) x gm3/gm1 (0.34) = 0.75 mV
- total: 0.90 mV, against 0.87 mV measured over 20 seeds (below)

INP's gate adds about 0.28 pF (cgg of the 80u/2u device) to X or Y. In hold the follower bootstraps
it, and the model bench's measured hold capacitance includes it (model notes, "The held node and its
drift").

## Figures

Each figure comes from a block deck, `benches/blocks/run benches/blocks/DECK.sp CORNER`.

**On the bias block.** `ea_ac.sp` and `ea_cmp.sp` take I_B from amalf_bias and give TRP and TRN the
DAC's mid-code current, 15.5 I_DREF/42, mirrored from the bias's IDAC1 on a separate supply. INP is
at 1.5 V and OUT returns to INN through 30 kOhm (the follower switch). The loop is broken at the INN
gate (1 TH for DC, 1 F for the injection), with INN's 0.18 pF gate load kept as a replica.

| figure | tt | ss_cold | ff_hot | deck |
|---|---|---|---|---|
| I_B (uA) | 0.501 | 0.341 | 0.857 | ea_ac |
| gm/Id of the input device (1/V) | 23.1 | 25.9 | 19.4 | ea_ac |
| supply with the IB branch, follower / trim (uA) | 3.52 / 3.52 | 2.39 / 2.39 | 6.02 / 6.03 | ea_ac / ea_cmp |
| A0 (dB) | 101.9 | 102.5 | 100.8 | ea_ac |
| GBW with 50 fF / 500 fF (MHz) | 1.94 / 1.85 | 1.41 / 1.36 | 2.87 / 2.72 | ea_ac |
| phase margin with 50 fF / 500 fF (deg) | 93.3 / 81.4 | 100.1 / 89.2 | 83.0 / 70.1 | ea_ac |
| gain margin with 50 fF / 500 fF (dB) | 35.5 / 33.8 | 41.6 / 36.9 | 32.3 / 31.1 | ea_ac |
| follower error at mid-code, no mismatch (mV) | -0.094 | -0.077 | -0.130 | ea_ac |
| comparator trip, read-back at 0.6 V / at VDD/4 (uV) | 86 / 88 | 69 / 70 | 120 / 124 | ea_cmp |
| crossing time, +0.1 mV from the low rail, 0.6 V / VDD/4 (us) | 10.6 / 10.9 | 14.5 / 14.8 | 6.9 / 7.2 | ea_cmp |
| crossing time, -0.1 mV from the high rail, 0.6 V / VDD/4 (us) | 7.8 / 7.6 | 10.4 / 10.2 | 5.2 / 5.1 | ea_cmp |
| trim-mode swing, OUT low (mV) | 4.9 | 3.0 | 9.8 | ea_cmp |
| trim-mode swing, OUT high below VDD | under 10 uV | under 10 uV | under 10 uV | ea_cmp |

The comparator trip is the DC input at which OUT crosses the read-back threshold. For the crossing
time OUT is first driven to a rail by 8 mV the other way, as after an MSB decision, and the input
then steps to 0.1 mV beyond the trip. A bit lasts 0.52 ms, and the budget is 50 us.

**On ideal bias sinks.** `ea_ofs.sp` and `ea_mode.sp` take I_B = 0.5 uA (T/300 K)/R(T) and
I_DREF = 120 nA/R(T) from B-sources, R(T) being rhigh's temperature law. That I_DREF is 4 % below the
bias block's 125 nA (pending item `trim_law_block_decks`, `signoff/pending`).

| figure | tt | ss_cold | ff_hot | deck |
|---|---|---|---|---|
| pre-trim offset sigma, seeds 1 to 20 (mV) | 0.865 | 0.860 | 0.868 | ea_ofs, `MISMATCH=1 SEED=n` |
| return from trim to follower, settled to 1 mV / 0.1 mV (us) | 1.24 / 1.41 | 1.61 / 2.70 | 0.99 / 1.30 | ea_mode |
| largest excursion of OUT after CAL falls (V) | 1.46 | 1.46 | 1.45 | ea_mode |

The offset runs were

    for s in $(seq 1 20); do MISMATCH=1 SEED=$s benches/blocks/run benches/blocks/ea_ofs.sp tt; done

At tt the 20 draws have a mean of -0.06 mV and lie between -1.59 and +1.61 mV. The trim covers
+-8 mV, more than 9 sigma.

**With the trim DAC.** `ea_range.sp` runs the EA and its DAC on amalf_bias. It trims pre-trim offsets
of -8 and +8 mV as the controller does (one operating point a bit, CAL high, OUT read at 0.6 V),
then applies the found code with the EA as a follower. `ea_trim.sp` sweeps the code from 0 to 31 at
0, 27 and 70 C on the ideal sinks above.

| figure | tt | ss_cold | ff_hot | deck |
|---|---|---|---|---|
| trim step at 27 C, real bias (mV) | 0.516 | 0.510 | 0.532 | ea_range |
| residual after the trim of -8 / +8 mV (mV) | -0.092 / -0.099 | -0.175 / +0.021 | +0.115 / +0.158 | ea_range |
| step at 0 C and 70 C against 27 C, real bias | -0.46 % / +0.77 % | -0.36 % / +0.59 % | -0.60 % / +1.01 % | bias_dc (step_norm) |
| error at codes 0 / 15 / 16 / 31, 27 C, ideal sinks (mV) | -7.78 / -0.34 / +0.15 / +7.60 | -7.88 / -0.34 / +0.16 / +7.70 | -7.69 / -0.34 / +0.15 / +7.50 | ea_trim |
| worst DNL at 27 C, no mismatch (steps) | 0.0045 | 0.0045 | 0.0044 | ea_trim |

`bias_dc.sp` loads IB_EA2 with a copy of the input device, so its I_DREF/gm is the step's own law
(bias notes, "Temperature law"). Under the ideal sinks the step drifts -1.25 % and +2.37 % from
27 C to 0 and 70 C, because that I_B law leaves out the slope factor n(T) that the real multiplier
and the pair share. With mismatch (seeds 1 to 4 at tt) `ea_trim.sp` gives a worst DNL of 0.06 to
0.11 steps at 27 C.

**In the circuit.** On the extracted core the regulation loops have 78.2, 84.7 and 68.8 deg of phase
margin (the worse loop, loop bench at tt, ss_cold, ff_hot), and the follower error at code 16 is
0.13 mV at tt (bench `core_op` of `signoff/amalf_core.toml`). The regulation bench finds code 16
for both EAs at tt with no mismatch, the nearest code (README, "Results").

## Not covered

- noise and PSRR of the EA alone
- the decision time with the real amalf_lsdn gate as load (the deck uses 20 fF) and with code
  changes in place of input steps
- more than 20 mismatch seeds in the block decks (the regulation bench draws 40 at ss_cold and
  ff_hot on the whole circuit)
