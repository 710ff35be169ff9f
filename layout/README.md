# The drawn core (amalf_core)

`make layout` draws `amalf_core` on IHP SG13G2 with KLayout and the kit's PCells (SG13_dev:
nmosHV, pmosHV, cmim, rhigh) into `build/gds/amalf_core.gds`, one GDS cell with the PCells as its
only subcells. The GDS is never committed. Devices and sizes are read from `cells/amalf_core.spice`
and its three blocks; a device of ng fingers or m copies is drawn as that many one-finger instances
(LVS merges them back).

| file | what it is |
|---|---|
| `amalf_core.py` | the floorplan: rows of each block, the order of the devices in them, the corridor |
| `place.py` | drawing helpers: device rows, unit arrays with dummies, MIM capacitors, tracks, spines |
| `geom.py` | layers, boxes, vias, taps, labels |
| `spice.py` | a small SPICE reader |
| `lvs_netlist.py` | writes `amalf_core_lvs.spice`, the LVS source (committed, generated) |
| `lef.py` | writes `build/lef/amalf_core.lef`, the core's abstract for place and route, from the GDS |
| `rules.py` | the project's own rule checks: LU.b tie distance, wide-metal spacings |
| `centroid.py` | the input pairs' common centroid, traced on the GDS |
| `coupling.py` | coupling from the EA outputs (EO1, EO2) to the held nodes (X, Y) in the extracted core |
| `core_op.sp` | the bench of `signoff/amalf_core.toml` on the extracted core |
| `plot.py` | the PNG (`make layout-png`, `doc/amalf_core_layout.png`) |

## Floorplan

Upper strip: the sampler (its 5 pF MIM above its NMOS and PMOS switch rows), EA1, EA2. Lower strip:
DAC1, DAC2. Between them a corridor of Metal4 lines, one per net shared by blocks or leaving the
core, each port labelled on its line (Metal4 pin text), but EO1 and EO2, which no other block uses:
they are labelled on their own Metal3 spines (pin text) at the top of their EA and never reach the
corridor; the inner nets X, A, B, EN1, EN2, W1, W2,
TP1, TN1, TP2, TN2 carry text labels too, for probes of the extracted core.

- Wiring: each device row has a channel above (sources, drains, taps) and below (gates), one
  Metal2 track a net, reached by Metal1 stubs; Metal3 spines on each block's right join its tracks
  and go on into the corridor. No router: the track and spine order follow from the netlist.
- Wells: the sampler's PMOS sit in the wells their bulks name: S1, S3's PMOS half and trim selector
  1 in W1; S4 and selector 2 in W2; the rest in a VDD well. Each EA's pair sits in two wells on its
  TAIL; the bias PMOS and the DACs in VDD wells. Every well has its own n+ ties; every NMOS row has
  substrate ties within 20 um of every n+ area (LU.b).
- EA: rows from the bottom: the mirror M3/M4 split in two fingers each, ABBA, with a substrate tie
  at each end and in the middle; the input pair as 16 fingers of 10u/2u in two rows, ABBAABBA over
  BAABBAAB (common centroid, checked by `centroid.py`); the second stage, Cc switches and Rz (a
  straight rhigh); the bias mirror M7 M5 M7 MB M7 M5 M7; Cc, a 1 pF cmim, above the rows at their
  right. So OUT (second stage, M7, Cc's Metal5 plate) lies wholly above the pair.
- EA spines, left to right: INN, TRN, TRP, TAIL, VSS, INP, a second VSS spine (a shield, joined to
  the mirror row's VSS track), VDD, CAL, CALB, IB, OUT, CCB. INP's tracks cross only the pair's own
  spines; INP's spine runs between two VSS spines down to its corridor line; OUT's spine spans only
  the rows above the pair. Magic couples wires up to 8 um apart (its side halo) unless a conductor
  lies between, so spacing alone was not enough (see "Coupling" below).
- DAC: every unit (PMOS of the diode's size, gate on IREF, source on VDD: the 42 reference, 31 output
  and the half unit's upper device) sits in one array, 16 columns, with a dummy column at each end
  and a dummy row above and below (dummies have all terminals on VDD). Each bit's units, and the
  reference, are point-symmetric pairs about the array's centre, dealt from the centre outwards in
  proportion to their counts; the single units (bit 0, the half unit) share the innermost pair. A
  unit added to the DAC (for instance under CAL) joins the array by itself. Switches and the half
  unit's lower device sit in one row under the array.

## LEF

`make lef`, which `make layout` runs too, writes `build/lef/amalf_core.lef` from the GDS with
`layout/lef.py` (a build product, never committed). The macro is CLASS BLOCK and its SIZE is the
GDS cell's bounding box. Its shapes keep the GDS coordinates, so the box starts at (-3.15, 0.81) um,
where the corridor's leftmost line begins, and ORIGIN 3.15 -0.81 puts that corner on the placement
point. OpenROAD reads it so.

Each pin is the labelled piece of metal on the label's own layer: the whole corridor line with its
via pads, or the whole spine for EO1 and EO2. Pins are written in the order of the `.subckt` line.

| pins | metal | USE | DIRECTION |
|---|---|---|---|
| VDD, VSS | Metal4 | POWER, GROUND | INOUT |
| VIN, VREF, EO1R, EO2R | Metal4 | ANALOG | INPUT |
| Y | Metal4 | ANALOG | OUTPUT |
| EO1, EO2 | Metal3, the spine at the right of their EA | ANALOG | OUTPUT |
| IB1, IB2, IREF1, IREF2 | Metal4 | ANALOG | INOUT |
| phases and codes (P1 to CAL2B, D1_0 to D2B_4) | Metal4 | SIGNAL | INPUT |

Every metal that the core uses (Metal1 to TopMetal1) is obstructed over the whole outline, except
for the pins and a channel to them on the metals above, 1 um wider than the pin on each side, in
which only drawn metal is obstructed. A corridor line's channel runs along the corridor across the
core, and the channels of EO1 and EO2 run up to the top edge. With the macro placed alone in a
scratch design, OpenROAD's pin access finds access points for all 49 pins. The core uses no
TopMetal2, and the LEF leaves it free.

Note that the corridor's channel leaves Metal5 and TopMetal1 open above Y, which is a held node in
hold. The level above should route only the core's own nets along the corridor, because any other
wire there couples into the held level.

signoff's lef check (`signoff run signoff/amalf_core.toml`) judges the size, each pin against its
own net's metal, and that no metal lies outside every PIN and OBS. `tests/test_lef.py` compares the
size, the origin and the pins with the GDS's labels and the schematic's ports, and it checks that a
changed size or origin, a dropped or renamed pin and a pin on the wrong layer are all caught.

## Wire loads

The cells carry no wire-load estimates: the sampler's eight ideal capacitors went when the core was
drawn, and the system benches simulate the extracted core with its wiring capacitance.

## Own rule checks

`layout/rules.py` checks LU.b and the kit's wide-metal spacings (M1.e/f, Mn.e/f, TM2.bR) on the
GDS. We measure the wide-metal rules as the kit's deck does. The wide part of a layer is what an
opening by half the width limit leaves (0.15 um for M1.e), and the whole layer is checked against
that part alone, with the parallel run taken as the projection of one edge onto the other. For
example, a Metal1 line 0.2 um wide with a 0.5 um stretch over 2 um at one end breaks M1.e where a
neighbour runs 0.20 um from the stretch, while a 0.6 um stretch in the middle of the same line does
not (its run is under 1 um). The values are those of the deck's table (`sg13g2_tech_default.json`
in the kit's `rule_decks`), and a test compares them.

The script stops with an error, not a count, on a file without a cell and on a rule whose layer the
cell does not contain. Because the core has no TopMetal2, `make layout-rules` asks for every rule
except TM2.bR.

## Results (first cut)

| item | value | run |
|---|---|---|
| size | 215.8 x 234.6 um, 50,640 um2 (bounding box; limit 60,000) | `signoff run signoff/amalf_core.toml` |
| DRC (kit KLayout deck, no density) | clean | same, and `make layout-drc` |
| LVS (Magic, netgen) | match | same, and `signoff extract signoff/amalf_core.toml amalf_core` |
| own rules (LU.b, M1.e/f, M2.e/f to M5.e/f) | 0 violations | `make layout-rules` |
| LEF: size, pins on their own nets, all metal under a PIN or OBS | passed | `signoff run signoff/amalf_core.toml` |
| input pairs' centroid distance | 0.0000 um (EA1, EA2) | `make layout-centroid` |
| EA output to held node coupling, EO1-X EO1-Y EO2-X EO2-Y | 0 aF each (none extracted; limit 3 aF) | `python3 layout/coupling.py` after `signoff extract signoff/amalf_core.toml amalf_core` |
| EA follower error at code 16, extracted core | 0.13 mV (tt), 0.12 to 0.15 mV over the three corners | `signoff sim signoff/amalf_core.toml core_op --corner tt` |

Planted faults (`tests/faults/`): `track_pitch.patch` (tracks at 0.5 um, caught by the DRC) and
`pair_side_by_side.patch` (pairs AAAABBBB, DRC and LVS clean, caught by `make layout-centroid`).

## The drawn core in the AMALF benches (a trial, not wired in)

A scratch copy of `signoff/amalf.toml` with `amalf_core` listed in place of its three blocks
(layout `build/gds/amalf_core.gds`, schematic `layout/amalf_core_lvs.spice`), run with `signoff sim
... --corner C` (not committed; the lead wires the drawn core in). The loop deck ran as a scratch copy
whose `ana_op.sp` names the extracted nodes (`xea1_tail` for `xea1.tail`, and so on; the nodesets on
the cap_cmim's inner nodes left out), since ngspice stops on a nodeset of a missing node:

| bench | corner | drawn core | schematic (doc/runs.md) | wall time |
|---|---|---|---|---|
| loop, pm_deg EA1 / EA2 | tt | 78.2 / 78.5 deg (DC gain 91.9 / 92.6 dB) | 95.8 / 95.4 | 14 s |
| loop, pm_deg EA1 / EA2 | ff_hot | 68.7 / 68.9 deg | 86.6 / 86.1 | 10 s |
| loop, pm_deg EA1 / EA2 | ss_cold | 84.7 / 84.9 deg | 101.6 / 101.2 | 49 s |
| leakage | ff_hot | no figure, on an earlier layout (not run again): the regulation-disabled operating point fails (gmin and source stepping, then the transient op) | reduction 44.2, 65 s | stopped by hand after 20 min |

Before the coupling fix (below) the same loop deck at tt read loop 1 as positive feedback: phase
-175.5 deg at 1 Hz, which pm.py refuses. The wiring costs the loops about 17 degrees (still above 55
at every corner). The leakage bench's failure is open: the enabled-mode point converged on the
extracted core, the disabled one did not, with or without the array's shorted dummies in the
netlist (tried on a copy).

## Coupling from the EA outputs to the held nodes

In hold each EA is a follower whose + input is a held node (EA1: X; EA2: Y, joined to X by S3). The
loop bench breaks each loop between EOk and EOkR; a capacitance from EOk straight to X or Y bypasses
that break, and with a DC loop gain near 3e5 on 5 pF, anything above about 17 aF closes a local
positive loop (and in the circuit it is feedback around the break that no bench sees). The target is
at most 3 aF for each of EO1-X, EO1-Y, EO2-X, EO2-Y in Magic's extraction; `layout/coupling.py`
prints the four sums and fails above 3 aF (pytest runs it on the drawn core after `signoff extract`).

| layout | EO1-X | EO1-Y | EO2-X | EO2-Y | loop 1 at tt |
|---|---|---|---|---|---|
| first cut (spines by name, OUT's spine to the corridor, second stage under the pair) | 156.8 aF | 27.5 aF | 0 | 118.2 aF | -175.5 deg at 1 Hz (refused) |
| second stage above the pair | 144.7 | 27.5 | 0 | 106.0 | not run |
| and EO1, EO2 off the corridor, labelled on their spines | 49.9 | 0 | 0 | 0 | not run |
| and Cc at the rows' right, away from the sampler's X spine | 0 | 0 | 0 | 0 | not run |
| and the spines in a set order, X between VSS spines; tie in the mirror row (now) | 0 | 0 | 0 | 0 | 78.2 deg PM |

The other couplings to X and Y (A, B, EN, W, EOkR, TAIL, TN, TP, the controls) changed by at most
21 aF up, besides VSS (+3.4 fF, the shield); several fell (VDD -0.76 fF, IB1 -0.27 fF, and
CCB, the Cc's inner node, from 2.0 fF to 1 aF).
