"""Hold-node leakage, regulation enabled against disabled, from DC operating points.

The leakage deck holds X at its hold value through a 0 V probe VPX (+ node on X), so i(vpx) is the net
DC current that the devices put into X (and Y, joined to X through S3 in hold). It writes five raw
files, each one operating point: regulation enabled and disabled, each at the bench's tolerances
(gmin = abstol = G) and a decade lower, and the enabled mode once more with the other linear solver.
The numerical floor is what the enabled figure still owes to the solver: the larger of its change
with the tolerances and with the solver, plus one gmin conductance at X,

    floor = max(|I_en(G) - I_en(G/10)|, |I_en - I_en,alt|) + G * |V(X)|,

and the reduction is reported as a lower bound, the floor added to the enabled magnitude:

    reduction = |I_dis(G)| / (|I_en(G)| + floor).

Net currents keep their signs: p+ junctions in wells at VDD put current into X, S3's n+ junctions
take it out to the substrate, so the disabled figure is their difference, not their sum.

Usage: python3 benches/leakage.py EN.raw DIS.raw EN_LO.raw DIS_LO.raw EN_ALT.raw [--gmin 1e-16]
       [--probe i(vpx)] [--node v(x)]
Prints leak_en_fa, leak_dis_fa, leak_en_lo_fa, leak_dis_lo_fa, leak_en_alt_fa, floor_fa, reduction.
"""
import argparse
import sys

import numpy as np

sys.path.insert(0, __import__("os").path.dirname(__file__))
import rawfile  # noqa: E402


def op_value(path, name):
    plot = rawfile.read(path)[-1]
    v = rawfile.vector(plot, name)
    if v.size != 1:
        raise rawfile.RawError(f"{path}: {name} has {v.size} points, an operating point has one")
    return float(np.real(v[0]))


def reduction(i_en, i_dis, i_en_lo, v_x, gmin, i_en_alt=None):
    floor = max(abs(i_en - i_en_lo), abs(i_en - (i_en if i_en_alt is None else i_en_alt)))
    floor += gmin * abs(v_x)
    return abs(i_dis) / (abs(i_en) + floor), floor


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("en")
    ap.add_argument("dis")
    ap.add_argument("en_lo")
    ap.add_argument("dis_lo")
    ap.add_argument("en_alt")
    ap.add_argument("--gmin", type=float, default=1e-16)
    ap.add_argument("--probe", default="i(vpx)")
    ap.add_argument("--node", default="v(x)")
    a = ap.parse_args(argv)
    i = {k: op_value(getattr(a, k), a.probe) for k in ("en", "dis", "en_lo", "dis_lo", "en_alt")}
    v_x = op_value(a.en, a.node)
    red, floor = reduction(i["en"], i["dis"], i["en_lo"], v_x, a.gmin, i["en_alt"])
    for k, val in i.items():
        print(f"leak_{k}_fa = {val * 1e15:.6g}")
    print(f"floor_fa = {floor * 1e15:.6g}")
    print(f"reduction = {red:.6g}")


if __name__ == "__main__":
    rawfile.cli(main, "leakage")
