# amalf_bias: notes (first cut, schematic)

`cells/amalf_bias.spice`, `.subckt amalf_bias VDD VSS VREF IB_EA1 IB_EA2 IB_BUF IDAC1 IDAC2`

## What it does

- **Beta multiplier in weak inversion.** The PMOS pair is degenerated: xm1p (1 unit, diode) and
  xm2p1..8 (K = 8 units, each its own instance) with R_B (one rhigh segment, 0.5u x 105u, about
  341 kOhm at typ 27 C) in xm2p's source. Each PMOS n-well sits on its own source, so
  I_core = n*VT*ln(K)/R_B with the n of a source-tied PMOS, which is the n of the EA's input pair
  (cells/amalf_ea.spice: PMOS, well on the tail). The NMOS mirror xm3n/xm4n (1u/20u, strong
  inversion) holds the two branches equal. The core runs at I_B/2 = 0.25 uA a branch.
- **Outputs (all sinks, NMOS drains, same 1u/20u unit as the core mirror):** IB_EA1, IB_EA2 two units
  each (I_B = 0.5 uA), IB_BUF four units (1 uA).
- **Start-up.** SU is pulled up by a bleed of three long diode-connected PMOS (0.3u/50u) and pulled
  down by xsu3, a core unit on the NMOS gate. While the core is off, SU rises and xsu1 pulls the PMOS
  gates down; once the core runs, xsu3 (able to sink 0.25 uA) holds SU at 6 to 15 mV and xsu1 is off.
  What it draws once started is the bleed: 21 nA at tt (9 nA ss_cold, 36 nA ff_hot).
- **V-to-I converter for the DAC references.** An OTA (NMOS pair 1u/40u, tail 40 nA from the core,
  PMOS mirror load) drives a PMOS pass device (2 units 1u/10u) so that node A sits at VREF; R_D (35.5
  units of R_B's segment, to be interleaved with it: 35 in series and a parallel pair) carries
  I_R = VREF/R_D = 125 nA. VREF is only on the gate of xca2. A third PMOS unit copies I_R/2 into an
  NMOS diode (1u/40u), and IDAC1, IDAC2 are two of its units each: I_DREF = VREF/R_D = 125 nA. Cc = 1 pF (MIM) across the pass device
  (Miller). Loop (scratch AC run, loop broken with 1 GH at the OTA input): phase margin 73 / 74 / 70
  deg, crossover 33 / 24 / 49 kHz, DC gain 86 / 85.5 / 84 dB at tt / ss_cold / ff_hot.
- **No cascodes.** From 3.0 to 3.6 V, I_B moves +1.1% and I_DREF +0.2% (tt); the trim and the hold
  see the same VDD, so the ratio I_DREF/I_B, which is what the trim needs, moves less than 1% even
  over the whole supply range.

- **Long devices as stacks.** The hv models are fitted for L up to 10 um, so every device drawn
  longer is a series stack of 10u segments on one gate: the NMOS units of 1u/20u are two segments, the
  converter's pair, diode and I_DREF outputs (1u/40u) four, its tail (1u/120u) twelve, each bleed diode
  five. Stacking moved the output currents by 0.3 % at most against the single long devices (below).
  The stacks add about 60 nodes that carry nA to a few hundred nA, and operating points became fragile:
  with ten segments a bleed diode, bias_dc at ss_cold, ea_ac at tt and the regulation bench's hold
  states stopped in gmin and source stepping and fell back to a transient operating point, which
  leaves the converter unsettled (A near 1.9 to 2.2 V). With five segments a diode and starting guesses
  for every stack node (benches/inc/ana_op.sp for the top level, benches/inc/bias_op.sp for block
  decks, both with `.option nodedamping`) the benches below solve at tt, ss_cold and ff_hot.
- **DAC reference level.** R_D is 35.5 units (was 37) so that the trim step, I_DREF/gm1 scaled by the
  DAC, is 0.51 to 0.53 mV over the corners: codes 0 and 31 then reach -8 and +8 mV in spite of the
  EA's -0.1 mV systematic offset (benches/blocks/ea_range.sp). With 37 units the step was 0.495 mV and
  -8 mV ended at -0.42 mV at tt.

## Figures (benches/blocks/bias_dc.sp, each output loaded by a diode hv PMOS from VDD)

| figure | tt (3.3 V, 27 C) | ss_cold (3.0 V, 0 C) | ff_hot (3.6 V, 70 C) |
|---|---|---|---|
| I_B (IB_EA1) | 501.4 nA | 341.1 nA | 857.3 nA |
| IB_EA2 | 502.5 nA | 341.5 nA | 860.9 nA |
| IB_BUF | 1.0028 uA | 0.682 uA | 1.715 uA |
| I_DREF (IDAC1 = IDAC2) | 124.9 nA | 93.9 nA | 184.0 nA |
| block's own VDD current (core, start-up, converter) | 0.749 uA | 0.518 uA | 1.239 uA |
|   of which core / start-up / converter | 0.500 / 0.021 / 0.228 uA | 0.340 / 0.009 / 0.169 | 0.854 / 0.036 / 0.346 |
| VDD current with the five output branches | 3.006 uA | 2.070 uA | 5.039 uA |
| current in VREF | 9e-18 A (gmin = abstol = 1e-16) | 6e-18 A | 9e-18 A |

With the single long devices of the first cut (and 37 units of R_D) the same deck gave I_B 500.4,
340.4 and 855.7 nA and I_DREF 119.7, 90.0 and 176.4 nA; with the stacks and 37 units, 501.4, 341.1
and 857.3 nA and 119.8, 90.1 and 176.6 nA.

The spread of I_B and I_DREF over the corners is the rhigh sheet spread (1020 to 1700 Ohm/sq) and
the law in T; it is intended (the trim step depends only on their ratio).

Budget at tt: bias and start-up 0.52 uA (of 2 uA). The DAC group: converter 0.23 uA + the two
references 0.25 uA + the DAC unit currents (2 x 31 x 2.97 nA = 0.18 uA, in amalf_trimdac) = 0.66 uA
of 0.8 uA.

### Temperature law (same deck, same process and supply as the corner, T = 0, 27, 70 C)

r(T) = I_DREF*T/I_B normalised to 27 C, and step(T) = I_DREF/gm of a copy of the EA's pair
device (80u/2u, 8 fingers, well on source) carrying I_B (IB_EA2's load), normalised to 27 C.
step(T) is the trim step's own law (step = 2*I_unit/gm1, I_unit = I_DREF/42).

| corner process | I_B at 0 / 27 / 70 C (nA) | I_DREF at 0 / 27 / 70 C (nA) | r(0 C) | r(70 C) | step(0 C) | step(70 C) |
|---|---|---|---|---|---|---|
| tt, 3.3 V | 425.3 / 501.4 / 644.4 | 117.4 / 124.9 / 137.9 | 1.0092 | 0.9825 | 0.9954 | 1.0077 |
| ss, 3.0 V | 341.1 / 402.4 / 517.5 | 93.9 / 99.8 / 110.3 | 1.0097 | 0.9818 | 0.9964 | 1.0059 |
| ff, 3.6 V | 566.5 / 667.5 / 857.3 | 156.7 / 166.6 / 184.0 | 1.0087 | 0.9829 | 0.9940 | 1.0101 |

r(T) is inside +/-2%, but only by 0.2% at 70 C. The reason is physical: the multiplier gives
I_B = n*VT*ln(K)/R_B and the PMOS slope factor n rises about 3% from 0 to 70 C (n_pair printed by the
deck: 1.650 / 1.673 / 1.716 at tt), so I_DREF*T/I_B falls as 1/n(T). r(T) is the step's law only if
n is constant; the EA's gm1 = I_B/(n*VT) carries the same n, and the step's real law, step(T), is
flat within -0.6% / +1.0% at every process. Widening the PMOS (W/L 25 to 200) or changing K (4, 8,
16) moved r(70 C) by 0.3% at most (scratch runs); tying xm2p's well to VDD would make r(T) flat
(I_B = VT*ln(K)/R_B, no n) but would move the real step by +2.5% at 70 C. The step is judged by
step(T), and by benches/blocks/ea_range.sp, which trims the EA on this block.

## Start-up (benches/blocks/bias_startup.sp, .option gmin=1e-15, three copies in one transient)

error_pct = 100*|I(IB_EA1 at 100 us)/I(IB_EA1 at 2 ms) - 1|, VDD 0 to 3.0 V in 10 us (PWL, `{3.0 + 0}`
at every corner), VREF 1.5 V through 10 kOhm from t = 0.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_pct, 10 us ramp | 6e-5 | 0.020 | 0.0033 |
| I(IDAC1) error at 100 us, 10 us ramp (%) | 0 | 1e-4 | 0.0013 |
| error at 1.1 ms vs 3 ms, 1 ms ramp (%) | 6e-5 | 3e-5 | 1e-5 |
| error at 100 us vs 2 ms, from the zero-current state at constant 3.0 V (%) | 2e-5 | 5e-4 | 0 |
| I_B reaches 95%: 10 us ramp / 1 ms ramp / zero state (first cut, single long devices) | 5.8 us / 386 us / 14 us | 5.8 us / 387 us / 23 us | 5.8 us / 414 us / 9.7 us |

(The 95% times come from an extra `meas` on the same deck, run by hand, and were not rerun on the
stacks.) No 'Transient op' in any log. With `.option method=gear reltol=1e-4` (the sign-off
benches' setting) the stacked block stopped on 'timestep too small' at ss_cold, and without it at the
ss_bcs crossing on the cut with 37 units of R_D; the deck keeps the default rule, which runs at
tt, ss_cold, ff_hot and ss_bcs as the block stands. The zero-state copy starts with its PMOS gates at VDD, its NMOS gates and SU at 0 V (`.ic`).
Without the kick device xsu1 (scratch copy, tt) the zero state held: 1.4e-13 A at 2 ms, while the two
ramp copies still started on the ramp's own coupling; so the start-up is what removes the zero
state. A 10 ms ramp (scratch copy of the deck, ss_cold and ff_hot) also starts.

## What failed on the way (cause, fix)

- Start-up bleed as one long PMOS with its gate on VSS: 1.1 uA at W/L = 0.3u/50u (strong inversion
  at VSG = VDD), and 20 uA at 0.3u/200u (the model misbehaves at that narrow, very long size) ->
  three long diode-connected PMOS in series, 4 to 17 nA.
- r(70 C) = -2.1% with 25u/2u PMOS units (moderate inversion) -> 100u/1u units (same gate area,
  W/L 100): -1.8%; the rest is n(T) (see above).
- Converter loop with Cc from the pass gate to VDD and a 4u/4u OTA pair: phase margin 21 deg at
  560 kHz (hand estimate of the crossover off by 1000) -> Miller Cc 1 pF across the pass device and
  a 1u/40u pair (gm 0.23 uS): 70 to 75 deg.
- I_DREF 9% low with 40 R_D segments: an rhigh 0.5u x 106u segment is 344 kOhm in the model, not
  the 313 kOhm estimated from 1360 Ohm/sq -> 37 segments of 105u (I_B 500 nA, I_DREF 119.7 nA).
- bias_dc.sp: vectors made with `let` do not survive the next `op` (new plot); the temperature loop
  had silently run at 3.6 V -> values kept in `set` variables.
- Stacks of 10u segments for the devices longer than 10u, the bleed at 0.3u/100u (ten segments a
  diode): bias_dc at ss_cold and the regulation bench's first hold state at tt did not solve (gmin
  and source stepping failed; a transient operating point left A at 1.9 V) -> five segments a diode
  and starting guesses for every stack node, with node damping (see above).
- Trim range with 37 units of R_D: step 0.495 mV, a -8 mV offset ended at -0.42 mV at tt ->
  35.5 units, 0.516 mV; -0.09 and -0.10 mV at -8 and +8 mV.

## Open

- r(T) at 70 C is inside +/-2% by 0.2% only (it is n(T), see above); step(T) is within +/-1%.
- No mismatch run of the bias (I_B, I_DREF and their ratio spread; the OTA offset, about 1 mV sigma
  from the 1u/40u pair, is 0.07% of VREF).
- The bias_dc log shows 'singular matrix' warnings on rhigh internal nodes at some re-solves, at
  gmin = abstol = 1e-16 and also at the default tolerances (scratch run); ngspice recovers and the
  figures are the same in both runs (tt).
- The start-up bleed is always on (21 nA at tt).
- Area: xm2p is 800 um2 of gate, R_D is 37 x 105 um of 0.5 um rhigh beside R_B, Cc is 26 x 26 um.
- The operating points of the stacked block rest on starting guesses: a bench that instances it
  without benches/inc/ana_op.sp or benches/inc/bias_op.sp can stop in gmin stepping (ea_cmp at tt did,
  before it included bias_op.sp).
