# The drawn core (amalf_core)

`make layout` draws `amalf_core` on IHP SG13G2 with KLayout and the kit's PCells (SG13_dev:
nmosHV, pmosHV, cmim, rhigh) into `build/gds/amalf_core.gds`, one GDS cell with the PCells as its
only subcells. The GDS is never committed. Devices and sizes are read from `cells/amalf_core.spice`
and its three blocks. A device of ng fingers or m copies is drawn as that many one-finger instances,
which LVS merges back.

| file | what it is |
|---|---|
| `amalf_core.py` | the floorplan: rows of each block, the order of the devices in them, the corridor |
| `place.py` | drawing functions: device rows, unit arrays with dummies, MIM capacitors, tracks, spines |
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

The upper strip holds the sampler (its 5 pF MIM above its NMOS and PMOS switch rows), EA1 and EA2,
and the lower strip DAC1 and DAC2. Between them runs a corridor of Metal4 lines, one for each net
that blocks share or that leaves the core. Each port is labelled on its line (Metal4 pin text),
except EO1 and EO2, which no other block uses. These are labelled on their own Metal3 spines (pin
text) at the top of their EA and never reach the corridor. The inner nets X, A, B, EN1, EN2, W1, W2,
TP1, TN1, TP2 and TN2 carry text labels too, for probes of the extracted core.

- Wiring. Each device row has a channel above (sources, drains, taps) and one below (gates), with one
  Metal2 track a net, reached by Metal1 stubs. Metal3 spines on each block's right join its tracks
  and go on into the corridor. There is no router, and the order of tracks and spines follows from
  the netlist.
- Wells. The sampler's PMOS sit in the wells their bulks name. S1, S3's PMOS half and trim selector 1
  are in W1, S4 and selector 2 in W2, and the rest in a VDD well. Each EA's pair sits in two wells on
  its TAIL, and each EA's bias PMOS and the DACs sit in VDD wells. Every well has its own n+ ties,
  and every NMOS row has substrate ties within 20 um of every n+ area (LU.b).
- EA, rows from the bottom. The mirror M3/M4 is split in two fingers each (ABBA), with a substrate
  tie at each end and in the middle. The input pair is 16 fingers of 10u/2u in two rows, ABBAABBA
  over BAABBAAB (common centroid, checked by `centroid.py`). Then come the second stage, the Cc
  switches and Rz (a straight rhigh), and the bias mirror M7 M5 M7 MB M7 M5 M7. Cc, a 1 pF cmim,
  sits above the rows at their right. OUT (second stage, M7, Cc's Metal5 plate) thus lies wholly
  above the pair.
- EA spines, left to right: INN, TRN, TRP, TAIL, VSS, INP, a second VSS spine (a shield, joined to
  the mirror row's VSS track), VDD, CAL, CALB, IB, OUT, CCB. INP's tracks cross only the pair's own
  spines, INP's spine runs between the two VSS spines down to its corridor line, and OUT's spine
  spans only the rows above the pair. Magic couples wires up to 8 um apart (its side halo) unless a
  conductor lies between, so spacing alone does not keep the EA outputs off the held nodes (see
  "Coupling from the EA outputs to the held nodes" below).
- DAC. Every unit of the diode's size (gate on IREF, source on VDD), that is the 42 reference units,
  the 31 output units and the shift unit used under CAL, sits in one array of 16 columns, with a dummy
  column at each end and a dummy row above and below (dummies have all terminals on VDD). Each bit's
  units, and the reference, are point-symmetric pairs about the array's centre, dealt from the centre
  outwards in proportion to their counts. The single units (bit 0 and the shift unit) share the
  innermost pair. A unit of that size added to the DAC joins the array by itself. The steering and
  shift switches sit in one row under the array.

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

The wiring inside the core comes from its extraction, so the cells it draws carry no wire-load
estimates. Outside the core, `cells/amalf_ana.spice` carries estimated wire loads from a floorplan of
the level above.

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

## Results

| item | value | run |
|---|---|---|
| size | 215.8 x 234.6 um, 50,640 um2 (bounding box, limit 60,000) | `signoff run signoff/amalf_core.toml` |
| DRC (kit KLayout deck, no density) | clean | same, and `make layout-drc` |
| LVS (Magic, netgen) | match | same, and `signoff extract signoff/amalf_core.toml amalf_core` |
| own rules (LU.b, M1.e/f, M2.e/f to M5.e/f) | 0 violations | `make layout-rules` |
| LEF: size, pins on their own nets, all metal under a PIN or OBS | passed | `signoff run signoff/amalf_core.toml` |
| input pairs' centroid distance | 0.0000 um (EA1, EA2) | `make layout-centroid` |
| EA output to held node coupling, EO1-X EO1-Y EO2-X EO2-Y | 0 aF each (none extracted, limit 3 aF) | `python3 layout/coupling.py` after `signoff extract signoff/amalf_core.toml amalf_core` |
| EA follower error at code 16, extracted core | 0.13 mV (tt), 0.12 to 0.15 mV over the three corners | `signoff sim signoff/amalf_core.toml core_op --corner tt` |

Planted faults (`tests/faults/`): `track_pitch.patch` (tracks at 0.5 um, caught by the DRC) and
`pair_side_by_side.patch` (pairs AAAABBBB, DRC and LVS clean, caught by `make layout-centroid`).

## The drawn core in the system benches

The core is the sign-off view of every system bench. `signoff/amalf.toml` lists `amalf_core` with
its layout (`build/gds/amalf_core.gds`) and its schematic (`layout/amalf_core_lvs.spice`), so
signoff extracts it with Magic, wiring and coupling capacitance included, and simulates the extracted
netlist beside the other blocks as schematic transistors. `signoff/amalf_core.toml` signs off the
core alone (DRC, LVS, extraction and the bench `core_op`).

The flat extracted netlist names the blocks' inner nodes differently (`xea1_tail` for `xea1.tail`),
and ngspice stops on a nodeset of a node that does not exist. The shared operating-point include
(`benches/inc/ana_op.sp`) therefore sets starting guesses only on the core's own nets (X, A, B, EN1,
EN2, W1, W2, TP1, TN1, TP2, TN2), which carry text labels in the layout.

| bench | corner | extracted core | schematic core | run |
|---|---|---|---|---|
| loop, phase margin EA1 / EA2 | tt | 78.2 / 78.5 deg (DC gain 91.9 / 92.6 dB) | 95.8 / 95.4 deg | loop bench, run log |
| loop, phase margin EA1 / EA2 | ss_cold | 84.7 / 84.9 deg | 101.6 / 101.2 deg | the same |
| loop, phase margin EA1 / EA2 | ff_hot | 68.8 / 68.9 deg | 86.6 / 86.1 deg | the same |
| leakage, regulation on / REG_DIS, reduction | ff_hot | -2.77 / +223.7 fA, 80.9 | | leakage bench, run log |

The wiring costs the regulation loops about 17 degrees, and every margin stays above 55 deg. The
figures of the extracted core are those of the clean-clone runs in the run log ("The whole sign-off
of the drawn-core session" and "of the last-parts session"). The schematic figures are from the run
log's "The whole sign-off, `make check` on a clean clone".

## Coupling from the EA outputs to the held nodes

In hold each EA is a follower whose + input is a held node, X for EA1 and Y (joined to X by S3) for
EA2. The loop bench breaks each loop between EOk and EOkR. A capacitance from EOk straight to X or Y
bypasses that break, and with a DC loop gain near 3e5 on 5 pF anything above about 17 aF closes a
local positive loop. In the circuit such a path is feedback around the break that no bench sees. The
target is at most 3 aF for each of EO1-X, EO1-Y, EO2-X and EO2-Y in Magic's extraction.
`layout/coupling.py` prints the four sums and fails above 3 aF. pytest runs it on the drawn core after
`signoff extract`, and `make layout-coupling` runs it by hand. All four are 0 aF.

The layout keeps them there in four ways:

- Each EA's second stage, M7 and Cc lie above the input pair, so OUT never crosses the pair's rows.
- EO1 and EO2 are labelled on their own Metal3 spines and never reach the corridor, where the held
  nodes' lines run.
- Each EA's Cc sits at the right of its rows, away from the sampler's X spine.
- The EA's spines are in a set order, with INP's spine between two VSS spines (a shield) for its
  whole length. The second VSS spine joins the mirror row's VSS track.

The history of these measures, with the couplings each one removed, is in Design failures ("Drawn
core").
