"""The kit's latch-up tie distance and wide-metal spacings, measured by the project's own script."""
# Rules and values (IHP SG13G2 layout rules 5.16, 5.17, 5.25 and 7.2.2, and the kit deck's
# rule_decks/sg13g2_tech_default.json, keys in brackets):
#   LU.b    N+ Activ outside an NWell at most 20 um from a substrate tie, that is P+ Activ in pSD
#           outside an NWell with a contact [LU_b]
#   M1.e    Metal1 0.22 um from the part of a line wider than 0.3 um, parallel run above 1 um
#           [M1_e, M1_e_w, M1_e_cr]
#   Mn.e    Metal2..Metal5 0.24 um, wider than 0.39 um, run above 1 um [Mn_e, Mn_e_w, Mn_e_cr]
#   M1.f, Mn.f  0.6 um, wider than 10 um, run above 10 um [M1_f..., Mn_f...]
#   TM2.bR  TopMetal2 5 um, wider than 5 um, run above 50 um, not inside IND [TM2_bR...]
import argparse
import math
import sys

import klayout.db as db

L = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "IND": (27, 0),
     "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "TopMetal2": (134, 0)}

# (rule, layer, wider than, space, run above, layer where the rule is waived), um
SPACING = [("M1.e", "Metal1", 0.30, 0.22, 1.0, None), ("M1.f", "Metal1", 10.0, 0.60, 10.0, None)]
for _n in range(2, 6):
    SPACING += [("M%d.e" % _n, "Metal%d" % _n, 0.39, 0.24, 1.0, None),
                ("M%d.f" % _n, "Metal%d" % _n, 10.0, 0.60, 10.0, None)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, "IND"))
LU_B = 20.0
RULES = ["LU.b"] + [s[0] for s in SPACING]
NEEDS = dict([("LU.b", "Activ")] + [(s[0], s[1]) for s in SPACING])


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
    return [b.bbox().to_dtype(ly.dbu) for b in bad.each()]


def spacing(ly, cell, layer, wide, space, run, keep_out):
    """Metal closer than `space` to a part of the layer wider than `wide`, over a projected run above
    `run`. As in the kit's deck, the wide part is what an opening by half the width leaves, and the
    whole layer is measured against that part alone. A wide stretch then counts wherever it sits on
    a line, and only over its own length."""
    metal = region(ly, cell, layer)
    base = metal - region(ly, cell, keep_out) if keep_out else metal
    half = round(wide / 2 / ly.dbu)
    fat = base.sized(-half).sized(half)
    pairs = metal.separation_check(fat, round(space / ly.dbu), False, db.Metrics.Euclidian, None,
                                   round((run + 0.001) / ly.dbu), None)
    return [p.bbox().to_dtype(ly.dbu) for p in pairs.each()]


def load(path, name=None):
    """The cell to check, or a message saying why there is none."""
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        return None, None, "cannot read %s: %s" % (path, str(e).splitlines()[0])
    if name:
        cell = ly.cell(name)
        return (ly, cell, None) if cell else (None, None, "%s has no cell %s" % (path, name))
    tops = ly.top_cells()
    if not tops:
        return None, None, "%s contains no cell" % path
    if len(tops) > 1:
        return None, None, "%s has %d top cells (%s), name one with --cell" % (
            path, len(tops), ", ".join(c.name for c in tops))
    return ly, tops[0], None


def check(ly, cell, rules):
    """Violations found, as {rule: [box, ...]}, or the rules that cannot run for lack of a layer."""
    missing = [r for r in rules if region(ly, cell, NEEDS[r]).is_empty()]
    if missing:
        return None, missing
    found = {}
    if "LU.b" in rules:
        found["LU.b"] = lu_b(ly, cell)
    for rule, layer, wide, space, run, keep_out in SPACING:
        if rule in rules:
            found[rule] = spacing(ly, cell, layer, wide, space, run, keep_out)
    return found, []


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell")
    ap.add_argument("--rule", action="append", choices=RULES,
                    help="a rule to check (repeat for more), every rule if none is given")
    a = ap.parse_args(argv)
    rules = [r for r in RULES if r in (a.rule or RULES)]

    ly, cell, error = load(a.gds, a.cell)
    if error:
        print("rules.py: " + error, file=sys.stderr)
        return 2

    # Every rule asked for must have its layer in the cell. A rule with nothing to measure would
    # report zero violations, which reads as a pass, so we stop instead.
    found, missing = check(ly, cell, rules)
    if missing:
        for rule in missing:
            layer = NEEDS[rule]
            print("rules.py: %s has no %s (%d/%d), so %s cannot be checked" % (cell.name, layer, *L[layer], rule),
                  file=sys.stderr)
        return 2

    total = 0
    for rule, boxes in found.items():
        print("%s_violations = %d" % (rule.replace(".", "_"), len(boxes)))
        for box in boxes[:20]:
            print("  %s at %s" % (rule, box))
        total += len(boxes)
    print("rules_violations = %d" % total)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
