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
- **Start-up.** SU is pulled up by a bleed of three long diode-connected PMOS (0.3u/100u) and pulled
  down by xsu3, a core unit on the NMOS gate. While the core is off, SU rises and xsu1 pulls the PMOS
  gates down; once the core runs, xsu3 (able to sink 0.25 uA) holds SU at 3 to 7 mV and xsu1 is off.
  What it draws once started is the bleed: 10 nA at tt (4 nA ss_cold, 17 nA ff_hot).
- **V-to-I converter for the DAC references.** An OTA (NMOS pair 1u/40u, tail 40 nA from the core,
  PMOS mirror load) drives a PMOS pass device (2 units 1u/10u) so that node A sits at VREF; R_D (37
  segments identical to R_B's, to be interleaved with it) carries I_R = VREF/R_D = 120 nA. VREF is
  only on the gate of xca2. A third PMOS unit copies I_R/2 into an NMOS diode (1u/40u), and IDAC1,
  IDAC2 are two of its units each: I_DREF = VREF/R_D = 120 nA. Cc = 1 pF (MIM) across the pass device
  (Miller). Loop (scratch AC run, loop broken with 1 GH at the OTA input): phase margin 73 / 74 / 70
  deg, crossover 33 / 24 / 49 kHz, DC gain 86 / 85.5 / 84 dB at tt / ss_cold / ff_hot.
- **No cascodes.** From 3.0 to 3.6 V, I_B moves +1.1% and I_DREF +0.2% (tt); the trim and the hold
  see the same VDD, so the ratio I_DREF/I_B, which is what the trim needs, moves less than 1% even
  over the whole supply range.

## Figures (benches/blocks/bias_dc.sp, each output loaded by a diode hv PMOS from VDD)

| figure | tt (3.3 V, 27 C) | ss_cold (3.0 V, 0 C) | ff_hot (3.6 V, 70 C) |
|---|---|---|---|
| I_B (IB_EA1) | 500.4 nA | 340.4 nA | 855.7 nA |
| IB_EA2 | 501.3 nA | 340.8 nA | 859.2 nA |
| IB_BUF | 1.0007 uA | 0.681 uA | 1.711 uA |
| I_DREF (IDAC1 = IDAC2) | 119.7 nA | 90.0 nA | 176.4 nA |
| block's own VDD current (core, start-up, converter) | 0.729 uA | 0.506 uA | 1.207 uA |
|   of which core / start-up / converter | 0.499 / 0.010 / 0.220 uA | 0.340 / 0.004 / 0.162 | 0.853 / 0.017 / 0.333 |
| VDD current with the five output branches | 2.971 uA | 2.048 uA | 4.985 uA |
| current in VREF | 2.9e-18 A (gmin = abstol = 1e-16; the same at default tolerances) | same | same |

The spread of I_B and I_DREF over the corners is the rhigh sheet spread (1020 to 1700 Ohm/sq) and
the law in T; it is intended (the trim step depends only on their ratio).

Budget at tt: bias and start-up 0.51 uA (of 2 uA). The DAC group: converter 0.22 uA + the two
references 0.24 uA + the DAC unit currents (2 x 31 x 3.75 nA = 0.23 uA, in amalf_trimdac) = 0.69 uA
of 0.8 uA.

### Temperature law (same deck, same process and supply as the corner, T = 0, 27, 70 C)

r(T) = I_DREF*T/I_B normalised to 27 C, and step(T) = I_DREF/gm of a copy of the EA's pair
device (80u/2u, 8 fingers, well on source) carrying I_B (IB_EA2's load), normalised to 27 C.
step(T) is the trim step's own law (step = 2*I_unit/gm1, I_unit = I_DREF/32).

| corner process | I_B at 0 / 27 / 70 C (nA) | I_DREF at 0 / 27 / 70 C (nA) | r(0 C) | r(70 C) | step(0 C) | step(70 C) |
|---|---|---|---|---|---|---|
| tt, 3.3 V | 424.3 / 500.4 / 643.3 | 112.6 / 119.7 / 132.2 | 1.0093 | 0.9823 | 0.9955 | 1.0076 |
| ss, 3.0 V | 340.4 / 401.7 / 516.8 | 90.0 / 95.7 / 105.7 | 1.0097 | 0.9817 | 0.9965 | 1.0058 |
| ff, 3.6 V | 565.0 / 666.0 / 855.7 | 150.2 / 159.7 / 176.4 | 1.0088 | 0.9828 | 0.9942 | 1.0098 |

r(T) is inside +/-2%, but only by 0.2% at 70 C. The reason is physical: the multiplier gives
I_B = n*VT*ln(K)/R_B and the PMOS slope factor n rises about 3% from 0 to 70 C (n_pair printed by the
deck: 1.650 / 1.673 / 1.716 at tt), so I_DREF*T/I_B falls as 1/n(T). r(T) is the step's law only if
n is constant; the EA's gm1 = I_B/(n*VT) carries the same n, and the step's real law, step(T), is
flat within -0.6% / +1.0% at every process. Widening the PMOS (W/L 25 to 200) or changing K (4, 8,
16) moved r(70 C) by 0.3% at most (scratch runs); tying xm2p's well to VDD would make r(T) flat
(I_B = VT*ln(K)/R_B, no n) but would move the real step by +2.5% at 70 C. The lead should judge
the step by step(T), and by the EA bench (ea_trim.sp) once it runs on this block.

## Start-up (benches/blocks/bias_startup.sp, .option gmin=1e-15, three copies in one transient)

error_pct = 100*|I(IB_EA1 at 100 us)/I(IB_EA1 at 2 ms) - 1|, VDD 0 to 3.0 V in 10 us (PWL, `{3.0 + 0}`
at every corner), VREF 1.5 V through 10 kOhm from t = 0.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_pct, 10 us ramp | 0.014 | 0.011 | 0.013 |
| I(IDAC1) error at 100 us, 10 us ramp (%) | 0.002 | | |
| error at 1.1 ms vs 3 ms, 1 ms ramp (%) | 6e-5 | 1e-4 | 0 |
| error at 100 us vs 2 ms, from the zero-current state at constant 3.0 V (%) | 0.004 | 0.21 | 0.001 |
| I_B reaches 95%: 10 us ramp / 1 ms ramp / zero state | 5.8 us / 386 us / 14 us | 5.8 us / 387 us / 23 us | 5.8 us / 414 us / 9.7 us |

(The 95% times come from an extra `meas` on the same deck, run by hand.) No 'Transient op' in any
log. The zero-state copy starts with its PMOS gates at VDD, its NMOS gates and SU at 0 V (`.ic`).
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

## Open

- r(T) at 70 C is inside +/-2% by 0.2% only (it is n(T), see above); step(T) is within +/-1%.
- No mismatch run of the bias (I_B, I_DREF and their ratio spread; the OTA offset, about 1 mV sigma
  from the 1u/40u pair, is 0.07% of VREF).
- The bias_dc log shows 'singular matrix' warnings on rhigh internal nodes at some re-solves, at
  gmin = abstol = 1e-16 and also at the default tolerances (scratch run); ngspice recovers and the
  figures are the same in both runs (tt).
- The start-up bleed is always on (10 nA at tt).
- Area: xm2p is 800 um2 of gate, R_D is 37 x 105 um of 0.5 um rhigh beside R_B, Cc is 26 x 26 um.
- Not run: signoff, the system benches, any layout.
