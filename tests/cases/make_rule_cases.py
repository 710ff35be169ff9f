"""Writes the small GDS cases of tests/test_layout_rules.py: python3 make_rule_cases.py DIR
(a python with the klayout module)."""
import os
import sys

import klayout.db as db

L = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
     "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0)}


def case(path, shapes):
    ly = db.Layout()
    ly.dbu = 0.001
    if shapes is None:
        ly.write(path)
        return
    top = ly.create_cell("case")
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(ly.layer(*L[name])).insert(db.DBox(x1, y1, x2, y2))
    ly.write(path)


def tie(x, y):
    """A substrate tie: P+ Activ in pSD with one contact."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


NPLUS = [("Activ", 0, 0, 1, 1)]


def wires(layer, w1, gap, run, w2=0.2, shift=0.0):
    """A wire w1 wide and a neighbour w2 wide, `gap` apart over `run` (the neighbour shifted)."""
    return [(layer, 0, 0, run, w1), (layer, shift, w1 + gap, shift + run, w1 + gap + w2)]


def widened(x1, x2, gap):
    """A Metal1 line 10 um long and 0.2 um wide, 0.5 um wide from x1 to x2 on the side away from a
    0.2 um neighbour `gap` above it. The edge facing the neighbour is one straight edge."""
    return [("Metal1", 0, 0, 10, 0.2), ("Metal1", x1, -0.3, x2, 0.2), ("Metal1", 0, 0.2 + gap, 10, 0.4 + gap)]


CASES = {
    # LU.b: N+ Activ outside NWell within 20 um of a substrate tie
    "lu_pass": NPLUS + tie(15, 0),
    "lu_fail": NPLUS + tie(25, 0),
    "lu_fail_diagonal": NPLUS + tie(15.5, 15.5),     # 20.5 um corner to corner
    "lu_fail_untied": NPLUS + [s for s in tie(10, 0) if s[0] != "Cont"],
    "lu_pass_in_nwell": NPLUS + [("NWell", -1, -1, 2, 2)],   # an n-well tie needs no substrate tie
    # M1.e: 0.22 um beside a line wider than 0.3 um, run above 1 um
    "m1e_pass": wires("Metal1", 0.5, 0.22, 5.0),
    "m1e_fail": wires("Metal1", 0.5, 0.20, 5.0),
    "m1e_pass_narrow": wires("Metal1", 0.3, 0.18, 5.0),
    "m1e_pass_short_run": [("Metal1", 0, 0, 5, 0.5), ("Metal1", 2, 0.7, 2.9, 0.9)],   # run 0.9 um
    "m1e_pass_run_1u0": [("Metal1", 0, 0, 5, 0.5), ("Metal1", 2, 0.7, 3.0, 0.9)],
    "m1e_fail_run_1u2": [("Metal1", 0, 0, 5, 0.5), ("Metal1", 2, 0.7, 3.2, 0.9)],
    "m1e_pass_width_0u30": wires("Metal1", 0.30, 0.20, 5.0),
    "m1e_fail_width_0u31": wires("Metal1", 0.31, 0.20, 5.0),
    "m1e_fail_wide_end": widened(0, 2, 0.20),     # the wide part is 2 um of a 10 um edge
    "m1e_pass_wide_middle": widened(4.7, 5.3, 0.20),   # wide over 0.6 um only
    "m1e_pass_wide_end_apart": widened(0, 2, 0.22),
    # M2.e (Metal2..Metal5): 0.24 um beside a line wider than 0.39 um
    "mne_pass": wires("Metal3", 0.5, 0.24, 5.0),
    "mne_fail": wires("Metal3", 0.5, 0.22, 5.0),
    "mne_pass_narrow": wires("Metal3", 0.39, 0.21, 5.0),
    "mne_fail_width_0u40": wires("Metal3", 0.40, 0.22, 5.0),
    # M1.f, Mn.f: 0.6 um where width and run both pass 10 um
    "mnf_pass": wires("Metal2", 12.0, 0.60, 20.0),
    "mnf_fail": wires("Metal2", 12.0, 0.50, 20.0),
    "mnf_pass_short_run": [("Metal2", 0, 0, 20, 20), ("Metal2", 5, 20.5, 14, 20.7)],   # run 9 um
    "mnf_pass_run_10u0": [("Metal2", 0, 0, 20, 20), ("Metal2", 5, 20.5, 15, 20.7)],
    "mnf_fail_run_10u5": [("Metal2", 0, 0, 20, 20), ("Metal2", 5, 20.5, 15.5, 20.7)],
    "mnf_pass_width_8u": wires("Metal2", 8.0, 0.50, 20.0),
    "m1f_fail": wires("Metal1", 12.0, 0.50, 20.0),
    "m1f_pass_width_8u": wires("Metal1", 8.0, 0.50, 20.0),
    # TM2.bR: 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um
    "tm2_pass": wires("TopMetal2", 6.0, 5.0, 60.0, w2=2.0),
    "tm2_fail": wires("TopMetal2", 6.0, 4.5, 60.0, w2=2.0),
    "tm2_pass_short_run": wires("TopMetal2", 6.0, 4.5, 40.0, w2=2.0),
    "tm2_pass_width_3u": wires("TopMetal2", 3.0, 4.5, 60.0, w2=3.0),
    "tm2_pass_in_ind": wires("TopMetal2", 6.0, 4.5, 60.0, w2=2.0) + [("IND", -1, -1, 61, 7)],
    # files and cells the script must refuse
    "empty": None,
    "blank": [],
    "metal2_only": wires("Metal2", 0.5, 0.5, 5.0),
}


if __name__ == "__main__":
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, shapes in CASES.items():
        case(os.path.join(out, name + ".gds"), shapes)
    print("wrote %d cases to %s" % (len(CASES), out))
