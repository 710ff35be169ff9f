"""Figures of the regulation bench from its log (benches/regulation.sp).

Reads the lines 'found C1 C2' (the codes the trim found), 'hold S1 S4' (A - X and B - Y in hold, mV)
and 'sweep K E1 E2' (each EA's follower error in mV at code K, K = 0..31) and prints:
  within_1mv = 1 if both switch-terminal voltages are at most 1 mV, else 0
  switch_mv = |A - X| and |B - Y| (two lines)
  pretrim_mv = each EA's error with no trim, (E(15) + E(16)) / 2, signed (two lines)
  ideal_code1, ideal_code2: the code that minimises |E|; code_err1, code_err2 = found - ideal (R1)
  step_mv1, step_mv2: the mean code step, (E(31) - E(0)) / 31
A log without all 32 sweep points, or without its found and hold lines, is an error.

Usage: python3 benches/regulation.py RUN.LOG
"""
import sys

import numpy as np


def parse(path):
    found = hold = None
    sweep = {}
    with open(path, errors="replace") as f:
        for line in f:
            w = line.split()
            if len(w) == 3 and w[0] == "found":
                found = (int(round(float(w[1]))), int(round(float(w[2]))))
            elif len(w) == 3 and w[0] == "hold":
                hold = (float(w[1]), float(w[2]))
            elif len(w) == 4 and w[0] == "sweep":
                sweep[int(round(float(w[1])))] = (float(w[2]), float(w[3]))
    if found is None or hold is None or sorted(sweep) != list(range(32)):
        raise ValueError(f"{path}: found {found}, hold {hold}, {len(sweep)} of 32 sweep points")
    return found, hold, np.array([sweep[k] for k in range(32)])


def figures(found, hold, e):
    out = [("within_1mv", int(max(abs(hold[0]), abs(hold[1])) <= 1.0))]
    out += [("switch_mv", abs(h)) for h in hold]
    for j in (0, 1):
        ideal = int(np.argmin(np.abs(e[:, j])))
        out += [("pretrim_mv", (e[15, j] + e[16, j]) / 2), (f"ideal_code{j + 1}", ideal),
                (f"code_err{j + 1}", found[j] - ideal), (f"step_mv{j + 1}", (e[31, j] - e[0, j]) / 31)]
    return out


if __name__ == "__main__":
    try:
        for name, value in figures(*parse(sys.argv[1])):
            print(f"{name} = {value:.6g}")
    except (OSError, ValueError, IndexError) as err:
        print(f"regulation: {err}", file=sys.stderr)
        sys.exit(1)
