"""Hold-node leakage, regulation enabled against disabled, from the devices' own terminal currents.

The leakage deck holds X at its hold value through a 0 V probe (S3 joins Y to X in hold) and saves, at
each operating point, the PSP model's own current into every terminal of every device that touches X
or Y (`@n.<device>[ide]`, `[ise]`, `[ibe]`, `[ige]`). The model reports these from its equations at
the solved node voltages, so they resolve far below a femtoampere, where the probe's KCL sum carries
the solver's round-off. The PSP model gives a PMOS's terminal currents with the device type's sign,
so the current into a terminal is

    i_into = +i (NMOS), -i (PMOS),

and the net leakage into the held node is I = -sum(i_into) over the saved terminals (a channel of S3,
between X and Y, cancels in the sum). Net currents keep their signs: p+ junctions in wells at VDD put
current into X, S3's n+ junctions take it out to the substrate.

The deck writes operating points of regulation enabled and disabled, each at the bench's tolerances
(gmin = abstol = G), at a second setting (LO: reltol a decade tighter) and, with --hi, a third (abstol
a decade higher). R5 of the design review: each mode's figure may move at most 10 % between the base
and every other setting, or the run fails; so does a log whose operating point fell back to a
transient one (its state need not be the hold's). The numerical floor is the enabled figure's largest
move, and the reduction is a lower bound, the floor added to the enabled magnitude:

    floor = max |I_en(G) - I_en(other)|,   reduction = |I_dis(G)| / (|I_en(G)| + floor).

Usage: python3 benches/leakage.py EN.raw DIS.raw EN_LO.raw DIS_LO.raw [--hi EN_HI.raw DIS_HI.raw]
       [--probe i(vpx)] [--tol 0.1] [--log run.log]
Prints leak_en_fa, leak_dis_fa, leak_en_lo_fa, leak_dis_lo_fa (and leak_en_hi_fa, leak_dis_hi_fa),
probe_en_fa, probe_dis_fa, floor_fa, reduction.
"""
import argparse
import sys

import numpy as np

sys.path.insert(0, __import__("os").path.dirname(__file__))
import rawfile  # noqa: E402

TERMINALS = ("[ide]", "[ise]", "[ibe]", "[ige]")


def op_value(plot, name, path=""):
    v = rawfile.vector(plot, name)
    if v.size != 1:
        raise rawfile.RawError(f"{path}: {name} has {v.size} points, an operating point has one")
    return float(np.real(v[0]))


def held_node_current(plot, path=""):
    """Net current into the held node from every saved device terminal of the plot."""
    names = [n for n in plot if n.startswith("@") and n.endswith(TERMINALS)]
    if not names:
        raise rawfile.RawError(f"{path}: no device terminal currents saved")
    total = 0.0
    for n in names:
        sign = -1.0 if "pmos" in n.lower() else 1.0
        total += sign * op_value(plot, n, path)
    return -total


def reduction(i_en, i_dis, *i_en_other):
    floor = max(abs(i_en - i) for i in i_en_other)
    return abs(i_dis) / (abs(i_en) + floor), floor


def check_tolerance(name, i, i_lo, tol):
    if abs(i - i_lo) > tol * abs(i):
        raise rawfile.RawError(f"{name}: {i * 1e15:.4g} fA moves to {i_lo * 1e15:.4g} fA at another "
                               f"tolerance setting, more than {tol:.0%} (R5)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for k in ("en", "dis", "en_lo", "dis_lo"):
        ap.add_argument(k)
    ap.add_argument("--hi", nargs=2, metavar=("EN_HI", "DIS_HI"), help="the third setting's two runs")
    ap.add_argument("--probe", default="i(vpx)")
    ap.add_argument("--tol", type=float, default=0.1)
    ap.add_argument("--log", help="the deck's log: a transient operating point is an error")
    a = ap.parse_args(argv)
    if a.log:
        rawfile.check_log(a.log)
    paths = {k: getattr(a, k) for k in ("en", "dis", "en_lo", "dis_lo")}
    if a.hi:
        paths.update(en_hi=a.hi[0], dis_hi=a.hi[1])
    plots = {k: rawfile.read(p)[-1] for k, p in paths.items()}
    i = {k: held_node_current(p, paths[k]) for k, p in plots.items()}
    others = ["lo", "hi"] if a.hi else ["lo"]
    for o in others:
        check_tolerance("regulation enabled", i["en"], i[f"en_{o}"], a.tol)
        check_tolerance("regulation disabled", i["dis"], i[f"dis_{o}"], a.tol)
    red, floor = reduction(i["en"], i["dis"], *(i[f"en_{o}"] for o in others))
    for k, val in i.items():
        print(f"leak_{k}_fa = {val * 1e15:.6g}")
    for k in ("en", "dis"):
        print(f"probe_{k}_fa = {op_value(plots[k], a.probe, paths[k]) * 1e15:.6g}")
    print(f"floor_fa = {floor * 1e15:.6g}")
    print(f"reduction = {red:.6g}")


if __name__ == "__main__":
    rawfile.cli(main, "leakage")
