# Hold-node leakage

The held node is X, the top plate of the 5 pF MIM, joined to Y, the buffer's input, through S3 in
hold. Its leakage budget is 13.5 fA at ff, 3.6 V, 70 C (3 mV over 0.99 s on 4.5 pF, the MIM at its
bcs value). Currents are counted positive into the held node.

In hold with regulation on, EA1 holds W1 (and, through S6, A) at V(X) plus its residual offset, and
EA2 holds W2 (and B) at V(Y) plus its residual. At mid-scale code with no mismatch that residual is
+0.13 to +0.15 mV (loop bench operating point at tt, leakage bench at ff_hot). Every p+ junction on X
or Y then sees a fraction of a millivolt, and only the n+ junctions of S3's NMOS half keep their full
reverse bias. With REG_DIS (the conventional circuit) the wells are at VDD, and A and B are tied to
VREF, which is where X sits after zeroing.

## Every junction and gate on X and Y

The per-junction figures come from `benches/blocks/junction_leak.sp` at ff_hot (one minimum junction
of each kind, gmin = abstol = 1e-18). Its p+ device with REG_DIS is an off PMOS with gate and well at
VDD, so its 117 fA includes the kit's gate-induced drain leakage (GIDL). S3's PMOS half is on in
hold and has no GIDL. Its figure (17 fA) is the same device with its gate at 0 V, from a copy of the
deck that is not committed.

| node | device and terminal | junction or path | bias, regulation on | current, regulation on | bias, REG_DIS | current, REG_DIS |
|---|---|---|---|---|---|---|
| X | C (cap_cmim, top plate) | MIM dielectric | V(VIN) - V(X), any | not modelled by the kit, 1 fA allotted | same | same |
| X | S1 (PMOS in W1, off), X side | p+ to n-well W1 | well 0.13 mV above | about +0.01 fA | well and gate at VDD, 2.1 V reverse | about +117 fA |
| X | S1 channel, X to A | off channel (gate at VDD) | V(A) - V(X) = 0.13 mV | below 0.01 fA | A at VREF = V(X) | below 0.01 fA |
| X | S3 PMOS half (W1, on), X side | p+ to n-well W1 | as S1 | about +0.01 fA | well at VDD, gate at 0 V | about +17 fA |
| X | S3 NMOS half, X side | n+ to substrate (minimum diffusion) | 1.5 V reverse | -1.4 fA | 1.5 V reverse | -1.4 fA |
| X | trim selector 1 (PMOS in W1, off), X side | p+ to n-well W1 | as S1 | about +0.01 fA | as S1 | about +117 fA |
| X | trim selector 1 channel, X to EN1 | off channel | EN1 = EO1, 0.13 mV | below 0.01 fA | EN1 = EO1 (EA1 still follows X) | below 0.01 fA |
| X | EA1 non-inverting input | PMOS gate, thick oxide | | no gate current in the kit's model, 1 fA allotted to the three input gates | same | same |
| Y | S3 PMOS half (W1, on), Y side | p+ to n-well W1 | as S1 | about +0.01 fA | as S3, X side | about +17 fA |
| Y | S3 NMOS half, Y side | n+ to substrate | 1.5 V reverse | -1.4 fA | 1.5 V reverse | -1.4 fA |
| Y | S4 (PMOS in W2, off), Y side | p+ to n-well W2 | well 0.13 mV above | about +0.01 fA | well and gate at VDD | about +117 fA |
| Y | S4 channel, Y to B | off channel | 0.13 mV | below 0.01 fA | B at VREF | below 0.01 fA |
| Y | trim selector 2 (PMOS in W2, off), Y side | p+ to n-well W2 | as S4 | about +0.01 fA | as S4 | about +117 fA |
| Y | trim selector 2 channel, Y to EN2 | off channel | 0.13 mV | below 0.01 fA | EN2 = EO2 | below 0.01 fA |
| Y | EA2 input (PMOS gate), buffer input (NMOS gate) | gates, thick oxide | | in the 1 fA above | same | same |

The sum of the estimates with regulation on is 2 x (-1.4) + 6 x 0.01 = -2.7 fA, all of it S3's n+
junctions. With REG_DIS it is 4 x 117 + 2 x 17 - 2.8, about +500 fA. With regulation on the GIDL
vanishes with the drain-to-well voltage, so it adds nothing there.

## Measured

The leakage bench sums the PSP model's own terminal currents on X and Y (review table, F5) and
prints the probe's KCL reading beside it. It runs on the whole top level in hold with the extracted
core and the other blocks as schematic (`signoff sim signoff/amalf.toml leakage --corner ff_hot`),
and at other temperatures through `make datasheet`.

| corner, temperature | regulation on | REG_DIS | reduction (lower bound) | probe, on / REG_DIS |
|---|---|---|---|---|
| ff_hot, 70 C (the specification's row) | -2.77 fA | +223.7 fA | 80.9 | -16.9 / +211.7 fA |
| ff_hot, 50 C | -1.18 fA | +88.8 fA | 75.0 | |
| ff_hot, 0 C | -0.14 fA | +22.0 fA | 154.6 | |
| tt, 70 C | -3.06 fA | +83.6 fA | 27.3 | |
| tt, 27 C | -0.49 fA | +0.64 fA | 1.3 | |

At ff_hot and 27 C the operating point does not solve (Design failures, "Datasheet runs"), so that
point is missing.

The enabled figure is the estimate above, S3's two n+ junctions at 1.4 fA each, out of the node.
Against 13.5 fA that leaves 10.7 fA for the gate and MIM leakage that the kit does not model, and
for margin.

The REG_DIS figure is well below the +500 fA estimate. The block deck's PMOS is the drawn device
(`pre_layout` = 1), while the extracted core's devices carry `pre_layout` = 0, a shorter gate overlap
with about half the GIDL at 2 V (Design failures, "Model bench"). The same bench on the schematic
core gave +500 fA (run log, "Runs of the corner-and-mismatch session"). The rest of the difference
has not been traced device by device.

## Numerical floor

At ff_hot the bench repeats both modes with reltol a decade tighter (1e-7) and with abstol a decade
higher (1e-15). The figures equal the base ones to six digits, and the floor (the largest move of the
enabled figure) is 7.5e-10 fA. gmin is not varied, because the kit's PSP103 model has its own fixed
GMIN (1e-15 S, drain to source) and only its r3_cmc resistors read the simulator's value. abstol a
decade lower does not solve on the extracted core (pending item `abstol_lower`, `signoff/pending`).

## Budget

Against the budget of 13.5 fA: S1 and S4 1 fA each, S3 3 fA, the trim selectors 2 fA,
gate leakage 1 fA and MIM leakage 1 fA, and a margin of 4.5 fA. Gate and MIM leakage are not in the
kit's models. The Python model (`model/amalf_model.py`, model notes) carries them as labelled
parameters, apart from its comparison with the transistors. S3's n+ junctions take 2.8 of their
3 fA, and every p+ junction and channel is below 0.1 fA with regulation on.
