# Hold-node leakage: every junction and gate on X and Y

The held node is X (the top plate of the 5 pF MIM) joined to Y (the buffer's input) through S3 in
hold. The budget is 13.5 fA at ff, 3.6 V, 70 C (3 mV over 0.99 s on 4.5 pF, the MIM at its bcs value).
Currents are counted positive INTO the held node. Per-junction figures are from
`benches/blocks/junction_leak.sp` (one minimum junction of each kind, ff_hot, gmin = abstol = 1e-18);
totals are from the leakage bench (`benches/leakage.sp`, ff_hot, KLU, gmin = abstol = 1e-16).

In hold with regulation on, EA1 holds W1 (and A) at V(X) plus its residual offset, EA2 holds W2 (and
B) at V(Y) plus its residual; at mid-scale code with no mismatch that residual is +0.13 to +0.15 mV
(loop bench operating point, tt; leakage bench, ff_hot). With REG_DIS the wells are at VDD and A, B
are tied to VREF, which is where X sits after zeroing.

| node | device and terminal | junction or path | bias, regulation on | current, regulation on | bias, REG_DIS | current, REG_DIS |
|---|---|---|---|---|---|---|
| X | C (cap_cmim, top plate) | MIM dielectric | V(VIN) - V(X), any | not modelled by the kit: 1 fA allotted (model parameter) | same | same |
| X | S1 (PMOS, W1), X side | p+ to n-well W1 | well 0.13 mV above | about +0.01 fA | well at VDD, 2.1 V reverse | about +117 fA |
| X | S1 channel, X to A | off channel (gate at VDD) | V(A) - V(X) = 0.13 mV | below 0.01 fA | A at VREF = V(X) | below 0.01 fA |
| X | S3 PMOS half (W1), X side | p+ to n-well W1 (S3 on) | as S1 | about +0.01 fA | as S1 | about +117 fA |
| X | S3 NMOS half, X side | n+ to substrate (minimum diffusion) | 1.5 V reverse | -1.4 fA | 1.5 V reverse | -1.4 fA |
| X | trim selector 1 (PMOS, W1), X side | p+ to n-well W1 | as S1 | about +0.01 fA | as S1 | about +117 fA |
| X | trim selector 1 channel, X to EN1 | off channel | EN1 = EO1, 0.13 mV | below 0.01 fA | EN1 = EO1 (EA1 still follows X) | below 0.01 fA |
| X | EA1 non-inverting input | PMOS gate | thick oxide | no gate current in the kit's model: with the buffer's and EA2's, 1 fA allotted | same | same |
| Y | S3 PMOS half (W1), Y side | p+ to n-well W1 | as S1 | about +0.01 fA | as S1 | about +117 fA |
| Y | S3 NMOS half, Y side | n+ to substrate | 1.5 V reverse | -1.4 fA | 1.5 V reverse | -1.4 fA |
| Y | S4 (PMOS, W2), Y side | p+ to n-well W2 | well 0.13 mV above | about +0.01 fA | well at VDD | about +117 fA |
| Y | S4 channel, Y to B | off channel | 0.13 mV | below 0.01 fA | B at VREF | below 0.01 fA |
| Y | trim selector 2 (PMOS, W2), Y side | p+ to n-well W2 | as S4 | about +0.01 fA | as S4 | about +117 fA |
| Y | trim selector 2 channel, Y to EN2 | off channel | 0.13 mV | below 0.01 fA | EN2 = EO2 | below 0.01 fA |
| Y | EA2 non-inverting input, buffer input | gates | thick oxide | in the 1 fA above | same | same |

Sum of the estimates: regulation on, 2 x (-1.4) + 6 x 0.01 = -2.7 fA (S3's n+ junctions, as the
plan said); REG_DIS, about 6 x 117 - 2.8 = +700 fA.

What the leakage bench measured on the whole network (`signoff sim signoff/amalf.toml leakage`, the
extracted core with the other blocks as schematic; `make datasheet` for the other temperatures). The
figure is the sum of the PSP model's own terminal currents on X and Y (design review F5), printed
beside the probe's KCL reading:

| corner, temperature | regulation on | REG_DIS | reduction (lower bound) | probe, on / REG_DIS |
|---|---|---|---|---|
| ff_hot, 70 C (the row) | -2.77 fA | +223.7 fA | 80.9 | -16.9 / +211.7 fA |
| ff_hot, 50 C | -1.18 fA | +88.8 fA | 75.0 | |
| ff_hot, 0 C | -0.14 fA | +22.0 fA | 154.6 | |
| tt, 70 C | -3.06 fA | +83.6 fA | 27.3 | |
| tt, 27 C | -0.49 fA | +0.64 fA | 1.3 | |

At ff_hot the figures with reltol a decade tighter (1e-7) and at abstol 1e-15 equal the base ones to
six digits, and the floor (the largest move of the enabled figure) is 7.5e-10 fA. gmin is not
varied, because the kit's PSP103 model has its own fixed GMIN (1e-15 S, drain to source) and only
its r3_cmc resistors read the simulator's value. At ff_hot and 27 C the operating point did not solve
(Design failures, Datasheet runs).

The enabled figure is the estimate above: S3's two n+ junctions, 1.4 fA each, out of the node. Against
13.5 fA that leaves 10.7 fA for the gate and MIM leakage the kit does not model and for margin.

Budget against 13.5 fA (architecture, Budgets): S1 and S4 1 fA each, S3 3 fA, the trim selectors
2 fA, gate leakage 1 fA and MIM leakage 1 fA (both unmodelled, carried as labelled parameters of the
model, which is not built yet), margin 4.5 fA. S3's n+ junctions take 2.8 of their 3 fA; every p+
junction and channel is below 0.1 fA in regulation.
