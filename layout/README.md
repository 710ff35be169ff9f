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
| `rules.py` | the project's own rule checks: LU.b tie distance, wide-metal spacings |
| `centroid.py` | the input pairs' common centroid, traced on the GDS |
| `core_op.sp` | the bench of `signoff/amalf_core.toml` on the extracted core |
| `plot.py` | the PNG (`make layout-png`, `doc/amalf_core_layout.png`) |

## Floorplan

Upper strip: the sampler (its 5 pF MIM above its NMOS and PMOS switch rows), EA1, EA2. Lower strip:
DAC1, DAC2. Between them a corridor of Metal4 lines, one per net shared by blocks or leaving the
core, each port labelled on its line (Metal4 pin text); the inner nets X, A, B, EN1, EN2, W1, W2,
TP1, TN1, TP2, TN2 carry text labels too, for probes of the extracted core.

- Wiring: each device row has a channel above (sources, drains, taps) and below (gates), one
  Metal2 track a net, reached by Metal1 stubs; Metal3 spines on each block's right join its tracks
  and go on into the corridor. No router: the track and spine order follow from the netlist.
- Wells: the sampler's PMOS sit in the wells their bulks name: S1, S3's PMOS half and trim selector
  1 in W1; S4 and selector 2 in W2; the rest in a VDD well. Each EA's pair sits in two wells on its
  TAIL; the bias PMOS and the DACs in VDD wells. Every well has its own n+ ties; every NMOS row has
  substrate ties within 20 um of every n+ area (LU.b).
- EA: input pair as 16 fingers of 10u/2u in two rows, ABBAABBA over BAABBAAB (common centroid,
  checked by `centroid.py`); the mirror M3/M4 split in two fingers each, ABBA; the bias mirror
  M7 M5 M7 MB M7 M5 M7; Rz as a straight rhigh; Cc a 1 pF cmim above the rows.
- DAC: every unit (PMOS of the diode's size, gate on IREF, source on VDD: the 42 reference, 31 output
  and the half unit's upper device) sits in one array, 16 columns, with a dummy column at each end
  and a dummy row above and below (dummies have all terminals on VDD). Each bit's units, and the
  reference, are point-symmetric pairs about the array's centre, dealt from the centre outwards in
  proportion to their counts; the single units (bit 0, the half unit) share the innermost pair. A
  unit added to the DAC (for instance under CAL) joins the array by itself. Switches and the half
  unit's lower device sit in one row under the array.

## The sampler's wire-load capacitors

`cells/amalf_sampler.spice` carries eight ideal capacitors (cwx ... cwe2), estimates of wiring that
is not drawn yet. They are no devices of the layout: the LVS source leaves them out
(`lvs_netlist.py`), and the extracted netlist holds the drawn wiring's capacitance instead.

## Results (first cut)

| item | value | run |
|---|---|---|
| size | 211.6 x 237.5 um, 50,268 um2 (bounding box) | `signoff run signoff/amalf_core.toml` |
| DRC (kit KLayout deck, no density) | clean | same, and `make layout-drc` |
| LVS (Magic, netgen) | match | same, and `signoff extract signoff/amalf_core.toml amalf_core` |
| own rules (LU.b, M1.e/f, Mn.e/f, TM2.bR) | 0 violations | `make layout-rules` |
| input pairs' centroid distance | 0.0000 um (EA1, EA2) | `make layout-centroid` |
| EA follower error at code 16, extracted core | 0.13 mV (tt) | `signoff sim signoff/amalf_core.toml core_op --corner tt` |

Planted faults (`tests/faults/`): `track_pitch.patch` (tracks at 0.5 um, caught by the DRC) and
`pair_side_by_side.patch` (pairs AAAABBBB, DRC and LVS clean, caught by `make layout-centroid`).

## The drawn core in the AMALF benches (a trial, not wired in)

A scratch copy of `signoff/amalf.toml` with `amalf_core` listed in place of its three blocks
(layout `build/gds/amalf_core.gds`, schematic `layout/amalf_core_lvs.spice`), run with `signoff sim
... --corner C` (not committed; the lead wires the drawn core in):

| bench | corner | drawn core | schematic (doc/runs.md) | wall time |
|---|---|---|---|---|
| loop, pm_deg EA1 / EA2 | tt | 77.4 / 77.4 deg | 95.8 / 95.4 | 19 s |
| loop, pm_deg EA1 / EA2 | ff_hot | 68.1 / 67.9 deg | 86.6 / 86.1 | under 5 min (machine shared) |
| loop | ss_cold | no figure: the operating point fell back to a transient one, and pm.py refuses it (R8) | 101.6 / 101.2 | under 5 min |
| leakage | ff_hot | no figure: the regulation-disabled operating point fails (gmin and source stepping, then the transient op) | reduction 44.2, 65 s | stopped by hand after 20 min |

The wiring costs the loops about 18 degrees (still above 55 at tt and ff_hot). The operating-point
failures are open: the enabled-mode leakage point converges on the extracted core, the disabled
one does not, with or without the array's shorted dummies in the netlist (tried on a copy).
