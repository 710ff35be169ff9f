# Bias (amalf_bias)

`cells/amalf_bias.spice`, `.subckt amalf_bias VDD VSS VREF IB_EA1 IB_EA2 IB_BUF IDAC1 IDAC2`

The bias block is a weak-inversion beta multiplier with a start-up circuit, mirrored sink outputs
for the two error amplifiers and the buffer, and a V-to-I converter that makes the trim DACs'
reference current from VREF. The trim step is I_DREF/gm1 scaled by the DAC, so the block is built to
make the ratio of I_DREF to I_B follow the EA pair's gm over temperature, not to make either current
constant.

| port | function | value at tt |
|---|---|---|
| VREF | reference voltage, on the converter's input gates only (no DC current) | 1.5 V |
| IB_EA1, IB_EA2 | sink I_B for each EA | 501 nA |
| IB_BUF | sinks 2 I_B for the buffer | 1.003 uA |
| IDAC1, IDAC2 | sink I_DREF = VREF/R_D for each trim DAC | 124.9 nA |

Every output pin sinks its current through an NMOS drain, and the consumer takes it in a diode PMOS.

## Operation

**Beta multiplier.** The PMOS pair is degenerated: xm1p (one unit, diode) against xm2p1 to xm2p8
(K = 8 units, each its own instance) with R_B in xm2p's source. Each PMOS well sits on its own
source, so a branch carries

    I_branch = n VT ln(K) / R_B

with the slope factor n of a PMOS whose well is on its source, the same n as the EA's input pair. The
NMOS mirror xm3n/xm4n holds the two branches equal. The core runs at I_B/2 a branch, and the outputs
mirror it twice (I_B to each EA) and four times (2 I_B to the buffer).

**Start-up.** Node SU is pulled up by a bleed of three long diode-connected PMOS in series and pulled
down by xsu3, a core NMOS unit. While the core carries no current, SU rises and the kick device xsu1
pulls the PMOS gates down. Once the core runs, xsu3 can sink I_B/2 and holds SU at 6 to 15 mV, and
xsu1 is off. The bleed stays on and draws 21 nA at tt (9 nA at ss_cold, 36 nA at ff_hot).

**V-to-I converter.** An OTA (NMOS pair, PMOS mirror load, tail of about 40 nA from the core) drives
a PMOS pass device of two units so that node A sits at VREF. R_D, from A to VSS, then carries
I_R = VREF/R_D = 125 nA. VREF is only on the gates of xca2's four segments. A third PMOS unit copies
I_R/2 into an NMOS diode, and IDAC1 and IDAC2 are two units of that diode each, so
I_DREF = VREF/R_D. A 1 pF Miller capacitor across the pass device splits the poles (node A, with R_D
of 12.1 MOhm, moves out to about 300 kHz), and the loop crosses at 25 to 50 kHz. The probe vtian
sits in the loop for the loop bench and is a wire in layout.

**Ratio over temperature and supply.** The trim step is 2 (I_DREF/42)/gm1, with gm1 = I_B/(n VT) for
the EA pair in weak inversion. I_B carries n VT/R_B and I_DREF carries 1/R_D, and R_D is made of R_B's
segment, so the step keeps R_B/R_D and cancels n(T) against the pair's own. There are no cascodes.
From 3.0 to 3.6 V at tt, I_B moves +1.1 % and I_DREF +0.2 %, and since the trim and the hold see the
same VDD, the ratio moves less than 1 % even over the whole supply range.

## Sizes

| device | size | reason |
|---|---|---|
| xm1p, xm2p1..8 (core PMOS) | 100u/1u (ten fingers), K = 8 | deep enough in weak inversion at 0.25 uA that the moderate-inversion excess of I R_B stays near 6 % and drifts little with temperature. xm2p is 800 um2 of gate. |
| xrb (R_B) | one rhigh segment 0.5u x 105u | about 341 kOhm at tt, which sets 0.25 uA a branch |
| xm3n, xm4n and every I_B output unit | NMOS 1u/20u as two 1u/10u segments | strong inversion (overdrive about 0.3 V) for matching, long for output resistance |
| xs1..xs3 (bleed) | three PMOS diodes 0.3u/50u, five segments each | 9 to 36 nA with SU low. A single long PMOS with its gate on VSS draws far more. |
| xsu3 (detector) | core NMOS unit | sinks up to I_B/2 once the core runs |
| xsu1 (kick) | NMOS 1u/1u | pulls the PMOS gates down while SU is high, off once started |
| xct (OTA tail) | NMOS 1u/120u, twelve segments | one sixth of a core unit, about 40 nA |
| xca1, xca2 (OTA pair) | NMOS 1u/40u, four segments | moderate inversion at 20 nA, so gm is low (about 0.23 uS) and the loop crosses at 25 to 50 kHz with 1 pF |
| xca3, xca4 (OTA load) | PMOS 2u/8u | long for an OTA gain of about 400 |
| xcc (converter Cc) | cap_cmim 26u x 26u, 1 pF | Miller compensation across the pass device |
| xcpa, xcpb, xcpm (pass and copy) | PMOS 1u/10u, two units and one | I_R in two units, I_R/2 copied to the NMOS diode |
| xrd1..xrd37 (R_D) | 35 segments of R_B's size in series and a parallel pair | 35.5 units sets the trim step to 0.51 to 0.53 mV, at least 16/31 mV, so that codes 0 and 31 reach -8 and +8 mV despite the EA's -0.1 mV systematic offset (`benches/blocks/ea_range.sp`). Every unit is the same segment, so the step keeps R_B/R_D. R_D is to be interleaved with R_B. |
| xcnd and the IDAC outputs | NMOS 1u/40u, four segments | overdrive about 0.3 V at 62 nA |

The kit's hv models are fitted for L up to 10 um, so every device drawn longer is a series stack of
10 um segments on one gate. The top segment keeps the device's name and the others add `_2`, `_3` and
so on. The stacks add about 60 nodes that carry nanoamps, and the operating points of the block rest
on starting guesses for them: `benches/inc/bias_op.sp` for the block decks with an EA and
`benches/inc/ana_op.sp` for the top level, each used with `.option nodedamping`. A bench that
instances the block with an EA but without them can stop in gmin stepping or fall back to a
transient operating point that leaves the converter unsettled (A near 1.9 to 2.2 V).

## Figures

`benches/blocks/bias_dc.sp` loads each output as its consumer does, with a diode hv PMOS from VDD.
IB_EA2's load is a copy of one device of the EA's input pair (80u/2u, eight fingers, well on its
source), so I_DREF over its gm is the trim step's own temperature law, and I_B/(gm VT) is its slope
factor. VREF is 1.5 V through 10 kOhm. The deck runs at gmin = abstol = 1e-16.

| figure | tt (3.3 V, 27 C) | ss_cold (3.0 V, 0 C) | ff_hot (3.6 V, 70 C) |
|---|---|---|---|
| I_B (IB_EA1) | 501.4 nA | 341.1 nA | 857.3 nA |
| IB_EA2 | 502.5 nA | 341.5 nA | 860.9 nA |
| IB_BUF | 1.003 uA | 0.682 uA | 1.715 uA |
| I_DREF (IDAC1 = IDAC2) | 124.9 nA | 93.9 nA | 184.0 nA |
| the block's own VDD current (core, start-up, converter) | 0.749 uA | 0.518 uA | 1.239 uA |
| of which core / start-up / converter | 0.500 / 0.021 / 0.228 uA | 0.340 / 0.009 / 0.169 uA | 0.854 / 0.036 / 0.346 uA |
| VDD current with the five output branches | 3.006 uA | 2.070 uA | 5.039 uA |
| current in VREF | 9e-18 A | 6e-18 A | 9e-18 A |
| SU once started | 11 mV | 6 mV | 15 mV |

The spread of I_B and I_DREF over the corners comes from the rhigh sheet resistance (1020 to
1700 Ohm/sq) and the temperature law. It is intended, since the trim step depends only on their ratio.

On the loop bench the converter's phase margin is 71.7, 73.8 and 68.7 deg at tt, ss_cold and ff_hot
(README, "Results").

Against their supply budgets at tt, the bias and start-up take 0.52 uA of 2 uA. The DAC group
takes 0.67 uA of 0.8 uA: the converter 0.23 uA, the two references 0.25 uA and the units of both
DACs (2 x 32 x 2.97 nA) 0.19 uA.

### Temperature law

The same deck repeats the operating point at 0, 27 and 70 C at the corner's process and supply. It
prints r(T) = I_DREF T / I_B and step(T) = I_DREF/gm of the pair device on IB_EA2, both normalised
to 27 C.

| process, supply | I_B at 0 / 27 / 70 C (nA) | I_DREF at 0 / 27 / 70 C (nA) | r(0 C) | r(70 C) | step(0 C) | step(70 C) |
|---|---|---|---|---|---|---|
| tt, 3.3 V | 425.3 / 501.4 / 644.4 | 117.4 / 124.9 / 137.9 | 1.0092 | 0.9825 | 0.9954 | 1.0077 |
| ss, 3.0 V | 341.1 / 402.4 / 517.5 | 93.9 / 99.8 / 110.3 | 1.0097 | 0.9818 | 0.9964 | 1.0059 |
| ff, 3.6 V | 566.5 / 667.5 / 857.3 | 156.7 / 166.6 / 184.0 | 1.0087 | 0.9829 | 0.9940 | 1.0101 |

step(T) is the figure that matters, and it stays within -0.6 % and +1.0 % at every process. r(T)
would be flat only if n were constant. The PMOS slope factor rises about 3 % from 0 to 70 C (the
deck prints 1.650, 1.673 and 1.716 at tt), so I_DREF T/I_B falls as 1/n(T) and r(70 C) is inside
+-2 % by 0.2 % only. The EA's gm1 carries the same n, which is why step(T) is flat. Widening the core
PMOS (W/L 25 to 200) or changing K (4, 8, 16) moves r(70 C) by 0.3 % at most. Tying xm2p's well to
VDD would make r(T) flat (no n in I_B) but would move the real step by +2.5 % at 70 C.

## Start-up

`benches/blocks/bias_startup.sp` runs three copies of the block in one transient at
`.option gmin=1e-15`, with VREF at 1.5 V through 10 kOhm from t = 0: VDD ramping to 3.0 V in 10 us,
VDD ramping in 1 ms, and VDD at 3.0 V from t = 0 with the core held in its zero-current state by
`.ic` (PMOS gates at VDD, NMOS gates and SU at 0 V). The 3.0 V supply is the same at every corner.

| error against the final current (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| I(IB_EA1) at 100 us against 2 ms, 10 us ramp | 6e-5 | 0.020 | 0.0033 |
| I(IDAC1) at 100 us against 2 ms, 10 us ramp | 0 | 1e-4 | 0.0013 |
| I(IB_EA1) at 1.1 ms against 3 ms, 1 ms ramp | 6e-5 | 3e-5 | 1e-5 |
| I(IB_EA1) at 100 us against 2 ms, from the zero-current state | 2e-5 | 5e-4 | 0 |

The deck keeps ngspice's default integration. With the sign-off benches' `method=gear reltol=1e-4`
the stacked block stops with 'timestep too small' at ss_cold (Design failures, "Bias and buffer").
In the whole circuit the start-up bench holds the core in its zero-current state for the first
microsecond and then releases it. It reads 0 % at every corner, and with the kick device removed
(the planted fault `tests/faults/no_startup_kick.patch`) it reads up to 99.95 % (README, "Results").

## Limits and open points

- r(70 C) is inside +-2 % by 0.2 % only, for the physical reason above. step(T) is within +-1 %.
- The block has had no mismatch run (spread of I_B, I_DREF and their ratio). The OTA's offset, about
  1 mV sigma from its 1u/40u pair, is 0.07 % of VREF.
- The bias_dc log shows 'singular matrix' warnings on rhigh internal nodes at some re-solves, at
  gmin = abstol = 1e-16 and at the default tolerances alike. ngspice recovers, and the figures are the
  same with both settings at tt.
- The start-up bleed is always on (21 nA at tt).
- Area: xm2p is 800 um2 of gate, R_D is 37 segments of 0.5u x 105u rhigh beside R_B, and the
  converter's Cc is 26 x 26 um.
