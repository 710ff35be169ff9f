"""The kit's latch-up tie distance and wide-metal spacings, measured by the project's own script.
Usage: python3 layout/rules.py FILE.gds [--cell NAME]   (a python with the klayout module)
Prints one figure per rule (violations found) and each violation's place; exits 1 on any."""
# Rules (IHP SG13G2 layout rules, sections 5.16, 5.17, 5.25 and 7.2):
#   LU.b   every N+ Activ outside an NWell within 20 um of a substrate tie (P+ Activ in pSD outside
#          an NWell, with a contact)
#   M1.e   Metal1 0.22 um apart where one line is wider than 0.3 um over a parallel run above 1 um
#   Mn.e   Metal2..Metal5 0.24 um apart, wider than 0.39 um, run above 1 um
#   M1.f, Mn.f  0.6 um where the width and the run both pass 10 um
#   TM2.bR TopMetal2 5 um apart, wider than 5 um, run above 50 um
import argparse
import math
import sys

import klayout.db as db

L = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
     "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "TopMetal2": (134, 0)}

# (rule, layer, wider than, space, run above), um
SPACING = [("M1.e", "Metal1", 0.30, 0.22, 1.0), ("M1.f", "Metal1", 10.0, 0.60, 10.0)]
for _m in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING += [("%s.e" % _m.replace("Metal", "M"), _m, 0.39, 0.24, 1.0),
                ("%s.f" % _m.replace("Metal", "M"), _m, 10.0, 0.60, 10.0)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))
LU_B = 20.0


def region(ly, cell, name):
    return db.Region(cell.begin_shapes_rec(ly.layer(*L[name]))).merged()


def lu_b(ly, cell):
    """N+ Activ outside NWell that is farther than 20 um from every substrate tie. The distance is
    taken with a 64-sided polygon inside the 20 um circle, so the check errs on the safe side."""
    act, psd, nw, cont = (region(ly, cell, n) for n in ("Activ", "pSD", "NWell", "Cont"))
    nplus = act - psd - nw
    ties = ((act & psd) - nw).interacting(cont)
    if nplus.is_empty():
        return []
    r = LU_B / ly.dbu
    disc = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / 64)), round(r * math.sin(2 * math.pi * k / 64)))
                       for k in range(64)])
    reach = db.Region()
    for p in ties.each():
        reach.insert(p.minkowski_sum(disc, False))
    bad = nplus - reach.merged()
    return [("LU.b", b.bbox().to_dtype(ly.dbu)) for b in bad.each()]


def spacing(ly, cell, rule, layer, wide, space, run):
    """Facing edges closer than `space` with a parallel run above `run`, where at least one side
    belongs to a part of the metal wider than `wide`."""
    m = region(ly, cell, layer)
    if m.is_empty():
        return []
    dbu = ly.dbu
    h = int(round(wide / 2 / dbu)) + 1
    fat = m.sized(-h).sized(h) & m
    if fat.is_empty():
        return []
    pairs = m.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                          int(round(run / dbu)) + 1, None)
    out = []
    for ep in pairs.each():
        for e, o in ((ep.first, ep.second), (ep.second, ep.first)):
            # a point just inside the metal behind edge e (away from the other edge)
            mx, my = (e.p1.x + e.p2.x) / 2, (e.p1.y + e.p2.y) / 2
            ox, oy = (o.p1.x + o.p2.x) / 2, (o.p1.y + o.p2.y) / 2
            dx, dy = e.dy(), -e.dx()
            n = math.hypot(dx, dy) or 1.0
            if dx * (ox - mx) + dy * (oy - my) > 0:
                dx, dy = -dx, -dy
            p = db.Point(round(mx + 3 * dx / n), round(my + 3 * dy / n))
            if not fat.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty():
                out.append((rule, ep.bbox().to_dtype(dbu)))
                break
    return out


def check(path, cell=None):
    ly = db.Layout()
    ly.read(path)
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise SystemExit("no cell %s in %s" % (cell, path))
    found = {"LU.b": lu_b(ly, top)}
    for rule, layer, wide, space, run in SPACING:
        found[rule] = spacing(ly, top, rule, layer, wide, space, run)
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell")
    a = ap.parse_args(argv)
    found = check(a.gds, a.cell)
    total = 0
    for rule, items in found.items():
        print("%s_violations = %d" % (rule.replace(".", "_"), len(items)))
        for _, b in items[:20]:
            print("  %s at %s" % (rule, b))
        total += len(items)
    print("rules_violations = %d" % total)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
