# The AMALF model

A Python model (numpy, scipy) of the held node and the trim, `model/amalf_model.py`, with its
parameters fitted at each corner by the `model` bench (`model/bench.py`, a command bench of
`signoff/amalf.toml`). The specification ("The specification as written") asks it to match the extracted transistors' 1 s drift
within 25 % or 0.3 mV, whichever is larger (row model_drift, at 70 C at every corner).

## What the bench runs

All through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (the extracted core and the other cells'
schematics), each run in its own folder under `$SIGNOFF_DIR`:

| run | deck | what the model takes from it |
|---|---|---|
| single devices | `benches/model/devices.sp` | junction current of sg13_hv_nmos and _pmos against reverse bias, 0 to 3.6 V, at 27, 50 and 85 C, four geometries a type; subthreshold I_D(V_GS) at V_DS = 1 V; gate capacitance on and off (1 MHz); the hv PMOS's gate-induced drain leakage, gate and well together at V above drain and source, 1.2 to 3.6 V, at the same three temperatures, on the drawn device or the extracted one as the netlist's held PMOS are |
| hold | `benches/hold.sp --first-hold` | the trim at 27 C (codes), the first 1 s hold at the bench temperature: the transistors' drift, the step of X at the sample-to-hold edge, and the levels of the wells at 10 ms of hold |
| hold, REG_DIS | `benches/model/hold_dis.sp` | the found codes, regulation disabled, 12 ms of hold (a transient from power-up, no starting guesses, at gmin = abstol = 1e-16 as every hold bench): the terminal voltages in that mode at 10 ms of hold, and, for comparison only, the transistors' own terminal currents into X and Y at that time (the leakage bench's definition) |
| operating points | `benches/model/op.sp` | amalf_ana at the found codes: sample-phase follower errors at codes k and k+1 at the hold's temperature, the wells started from the trim transient's last levels; the hold with regulation enabled, its wells started from the transient's levels: the voltage of every terminal of every device on X and Y; the held node's capacitance (AC, 10 Hz); at 27 C, the hold and each EA's gain (its loop's gain at 1 mHz, Tian's double injection at the probe vloop k); `.noise` at OUT. The 27 C follower errors come from the hold run's trim transient instead: the last sample-phase levels (EO k - X) before the trim ends, at the found code, and one step from the hot operating points |
| read-back threshold | `benches/model/lsdn.sp` | amalf_lsdn alone at 27 C: the input at which its output crosses half VDDD |

The hold bench's trim and hold run first; the codes it found go into the other two. The devices on
X and Y, with W, L, as, ad, ps, pd, come from the netlist (the kit's own junction
geometry where a schematic device gives none). The model never reads a terminal current of the
circuit: it predicts them. A run that fails, a missing raw file or vector, an analysis at the wrong
temperature or a fit out of range ends the bench with no figure.

## Equations

Junction leakage, each junction, from its n side to its p side at reverse bias V (the kit's JUNCAP
has area, STI-perimeter and gate-edge terms; the fit takes them as area `as`, perimeter `ps` and
width `w`):

    I = as Ja(V,T) + ps Jp(V,T) + w Jw(V,T)
    J(V,T) = Js(T0) exp(-Ea/k (1/T - 1/T0)) g(V) (1 + V/Vbi)^p exp(V/Vf),   T0 = 50 C
    g(V) = (1 - exp(-V/V_T)) / (1 + exp(-V/(2 V_T)))

g is the generation law of mid-gap traps: it carries the sign (forward bias reverses the current),
tends to 1 above a few V_T and to V/(2 V_T) near zero. Js, Ea, p and Vf for each term and one Vbi a
type are fitted in the log of the current to the four geometries at the three temperatures
(`fit_junction`, least squares, at most 400 evaluations).

![junction law against the kit](model_junction.png)

The law against the kit's sweep at 70 C (tt), which the fit did not see: one junction of the held
node's switches (`model/plot_junction.py` on the tt run's folder).

Gate-induced drain leakage of the hv PMOS (the kit switches it on for that device only), each p+
edge whose gate and well sit above it, from the well into the edge:

    I = A W V_db V_gd^2 exp(-B(T) / V_gd),   B(T) = B0 (1 + s (T - T0))

A, B0 and s are fitted in the log to the sweep with gate and well together at V above drain and
source, less the same device's junction current (gate tied to the diffusions), for V of 1.2 V and
up (below it the GIDL is under the junction's own resolution): `fit_gidl`. The sweep moves V_gd and
V_db together, so their split is PSP's form, not a fit. With regulation on, the wells sit on the
held node and V_db is near zero; with REG_DIS the gates and wells of S1 and S4 sit at VDD and the
term carries most of the off switches' leakage.

Channel leakage, bulk-referred weak inversion (EKV), drain to source of an NMOS, a PMOS mirrored:

    I = I0 (W/L)/(W0/L0) exp(V_GB/(n V_T)) [exp(-V_SB/V_T) - exp(-V_DB/V_T)]

I0 and n from the gate sweep where 0.1 pA < I < 10 nA (`fit_channel`); a channel between two
terminals both on the held node (S3 in hold) moves charge inside the node and is left out.

The held node and its drift, with currents counted into the node: a p+ diffusion on X or Y in a
well takes +I at V = V(well) - V(node); an n+ diffusion on the substrate takes -I at V = V(node);
each channel from the held node to another net adds its current. Gates carry none in the kit's
model. Then

    I_net = sum of junction and channel currents on X and Y
    drift = I_net (1 s - 10 ms) / C_hold,   C_hold = Im(1/Z_X) / (2 pi 10 Hz)

C_hold is measured in hold with the loops closed, so it holds the MIM at the corner, the wiring,
the EA and buffer input gates as the followers bootstrap them, and the buffer pair's gate-to-substrate
capacitance (about 2.5 pF), which no follower bootstraps. The budget's allotments for
what the kit does not model (EA and buffer gate leakage 1 fA, MIM leakage 1 fA) are labelled
parameters; they enter `model_drift_allot_mv` only, not the comparison with the transistors, which
have neither.

Residual offset after trim, each EA, from follower errors e(k) (EO - X in the sample phase):

    step = e(k+1, T) - e(k, T)     at the hold's temperature T
    k_trim = clip(k - round((e(k, 27 C) + shift) / step), 0, 31)
    residual(T) = e(k, T) + (k_trim - k) step

e(k, 27 C) is the trim transient's last sample-phase point at the found code. One step serves the
trim at 27 C and the hold: the DAC's step moves by about 1 % from 27 to 70 C with the real bias
(bias_dc.sp), a hundredth of a step's worth of error in k_trim.

The SAR's half-step shift under CAL makes the comparator's trip the follower's nearest code. The
comparator decides where its output crosses the read-back threshold V_trip (amalf_lsdn, about 0.6 V),
while the follower works with its output at the held level V_follow (about 1.5 V); the error that
holds the output at a level moves with that level by 1/A0, so the SAR zeros e + shift:

    shift = (V_follow - V_trip) / A0

A0 is the EA's gain at 27 C, the trim's temperature, at the held level: the gain at 1 mHz of its
regulation loop in hold (Tian's double injection at the probe vloop k, as the loop bench does), which
closes through the on switch S6 (S7) onto the far terminal, the EA's inverting input, with no
division at DC. X is held there by the bench's 1 MOhm path to VREF, as the trim holds it (on VREF
through S1 and S2): 100.7 dB at tt. The loop bench, whose X floats at AC behind a DC-only inductor,
reads 91.9 dB at 1 Hz on the same loop (`signoff sim signoff/amalf.toml loop --corner tt`); a
hand-edited copy of the model bench's op deck (tt, not committed) with that inductor in place of the
1 MOhm gave 91.9 dB too, so the difference is X moving with the loop (its cause was not traced
further). The gain over the span from V_follow down to V_trip is lower: on the one tt run of a
DC sweep of vloop1 that reached the threshold (EA1, code 16; a hand-made deck on the tt model run's
netlist, not committed), the error rose by 9.3 uV from 1.5 V to
0.625 V, where the gain at the held level gives 8.1 uV; such sweeps stopped short of the threshold in
three of four tries (doc/failures.md), so the bench takes the gain at the held level and its shift
is low by about an eighth. (The sample phase's own closed-loop gain cannot give A0: there VREF sets
the DAC's current too.) The model's k_trim is printed beside the code that the transistors' trim
found.

Trim quantisation: step/2 at most, step/sqrt(12) rms.

Charge injection and clock feed-through at the sample-to-hold edge: S1 and S4 turn off (P1B rises:
half their channel charge lands on X or Y), S3 turns on (P3 rises, P3B falls: its channel charge
comes wholly from the held node), each with its overlap capacitance over the gate swing VDD:

    dV = sum( sign frac W L Cox (|V_GS| - |V_th| - (n-1) V_SB) + W C_ov (terminals on the node) dV_gate ) / C_hold

Cox and C_ov from the 10u/10u devices' gate capacitance, V_th at 100 nA W/L from the channel sweep.
The half share is an assumption of the model (the edge's speed against the two sides' impedances).

Noise: kT/C on C_hold at the bench temperature, and the amplifiers' noise at OUT integrated from
0.5 to 150 Hz from `.noise` in hold. The latter is an **estimate**: ngspice has no periodic noise
analysis, so the hold's sampling is not in it; the resistor that gives X its DC path is noiseless.

## Model against transistors

The model bench in the clean-clone run of `make check` (`doc/runs.md`, commit 4039f6e; 70 C at
every corner; extracted core, the other blocks schematic). Changes are V(1 s) - V(10 ms) of hold;
the ratio is the locked row's figure. No mismatch draw here, so EA1 and EA2 give the same figures.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| drift_error_ratio (at most 1) | 0.032 | 0.040 | 0.040 |
| model change, 10 ms to 1 s (mV) | -0.373 | -0.397 | -0.360 |
| transistors' change (mV) | -0.363 | -0.385 | -0.348 |
| model net leakage, regulation on / REG_DIS (fA) | -3.03 / +82.5 | -3.42 / +65.2 | -2.75 / +223.1 |
| transistors' REG_DIS leakage, sum of terminal currents at 10 ms (fA) | +83.6 | +66.7 | +223.5 |
| model over transistors, REG_DIS leakage (0.75 to 1.33) | 0.988 | 0.978 | 0.998 |
| model drift with REG_DIS (mV) | 10.2 | 7.6 | 29.2 |
| model reduction, REG_DIS over regulation on | 27.2 | 19.1 | 81.2 |
| model drift with the allotments (2 fA unmodelled) (mV) | 0.62 | 0.63 | 0.62 |
| C_hold (pF) | 8.04 | 8.53 | 7.55 |
| trim code, model / transistors (EA1, EA2) | 16, 16 / 16, 16 | 16, 16 / 16, 16 | 16, 16 / 16, 16 |
| trim step (mV) | 0.519 | 0.513 | 0.531 |
| residual offset after trim at 70 C (mV) | 0.121 | 0.132 | 0.106 |
| read-back threshold of amalf_lsdn at 27 C (V) | 0.624 | 0.578 | 0.671 |
| EA gain at the held level, 27 C (dB) | 100.6 | 100.9 | 100.3 |
| comparator-to-follower shift (uV) | 8.1 | 8.3 | 8.0 |
| trim quantisation, largest / rms (mV) | 0.260 / 0.150 | 0.257 / 0.148 | 0.265 / 0.153 |
| step of X at the sample-to-hold edge, model / transistors (mV) | 0.127 / 0.112 | 0.088 / 0.079 | 0.178 / 0.153 |
| kT/C at 70 C (uV rms) | 24.3 | 23.6 | 25.0 |
| amplifier noise at OUT, 0.5 to 150 Hz, **estimate** (uV rms) | 2.21 | 2.32 | 2.11 |
| junction fit rms error, NMOS / PMOS (%); GIDL fit (%) | 15.9 / 3.7; 0.17 | 17.6 / 3.8; 0.26 | 13.9 / 3.6; 0.13 |
| junction law at 70 C against the kit, held-node device (n+ / p+) (%) | -0.8 / -1.2 | -1.5 / -1.3 | -0.3 / -1.1 |
| bench wall time (s) | 393 | 354 | 346 |

With regulation on, the net current is mostly S3's two n+ junctions to the substrate; the p+
junctions in W1 and W2 see only the EAs' residual offset. With REG_DIS the off switches' gates and
wells sit at VDD, and their gate-induced drain leakage adds to the junctions' (48 fA against 17 fA
of junction current for one off switch at ff, 3.6 V, 70 C, a single-device operating point).

On the planted slip (tests/faults/w1_well_inverted.patch, W1 on VDD in sample and hold, applied to
a copy: the fault `w1_well_inverted_model`), the model predicts 6.63, 4.91 and 16.68 mV of drift
against the transistors' 6.70, 5.01 and 16.47 mV (tt, ss_cold, ff_hot), and its own row
`model_predicted_drift` fails at every corner.
