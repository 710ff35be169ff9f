"""Common centroid of the EAs' input pairs, measured on the GDS: python3 layout/centroid.py FILE.gds
Traces each gate (GatPoly over Activ) through poly, contacts, Metal1..Metal4 and vias to its
labelled net, and prints, for each pair, how far apart the area-weighted centres of its two gate
nets lie (um): EA1's X and EN1, EA2's Y and EN2. Exits 1 if a net has no gate, if the two gate
areas differ, or if the centres lie more than MAX_UM apart."""
import sys

import klayout.db as db

MAX_UM = 0.01
PAIRS = {"ea1_pair": ("X", "EN1"), "ea2_pair": ("Y", "EN2")}
CONDUCT = [("poly", 5, 0), ("cont", 6, 0), ("m1", 8, 0), ("v1", 19, 0), ("m2", 10, 0), ("v2", 29, 0),
           ("m3", 30, 0), ("v3", 49, 0), ("m4", 50, 0)]
TEXTS = {"m3": [(30, 25), (30, 2)], "m4": [(50, 25), (50, 2)]}


def main(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(a, b), n) for n, a, b in CONDUCT}
    for i, (n, _, _) in enumerate(CONDUCT):
        l2n.connect(lay[n])
        if i:
            l2n.connect(lay[CONDUCT[i - 1][0]], lay[n])
    for m, specs in TEXTS.items():
        for a, b in specs:
            t = l2n.make_text_layer(ly.layer(a, b), "t%d_%d" % (a, b))
            l2n.connect(lay[m], t)
    l2n.extract_netlist()
    gate = db.Region(top.begin_shapes_rec(ly.layer(5, 0))) & db.Region(top.begin_shapes_rec(ly.layer(1, 0)))
    sums = {}
    for g in gate.merged().each():
        c = g.bbox().center()
        net = l2n.probe_net(lay["poly"], db.DPoint(c.x * ly.dbu, c.y * ly.dbu))
        name = net.expanded_name() if net else ""
        a = g.area() * ly.dbu ** 2
        s = sums.setdefault(name, [0.0, 0.0, 0.0])
        s[0] += a
        s[1] += a * c.x * ly.dbu
        s[2] += a * c.y * ly.dbu
    rc = 0
    for fig, (p, q) in PAIRS.items():
        if p not in sums or q not in sums:
            print("%s: no gate on %s or %s" % (fig, p, q))
            rc = 1
            continue
        (ap, xp, yp), (aq, xq, yq) = sums[p], sums[q]
        d = ((xp / ap - xq / aq) ** 2 + (yp / ap - yq / aq) ** 2) ** 0.5
        print("%s_gate_um2 = %.2f" % (fig, ap + aq))
        print("%s_area_ratio = %.4f" % (fig, ap / aq))
        print("%s_centroid_um = %.4f" % (fig, d))
        if d > MAX_UM or abs(ap / aq - 1) > 1e-6:
            print("%s: not in common centroid (%.4f um apart, at most %g)" % (fig, d, MAX_UM))
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/amalf_core.gds"))
