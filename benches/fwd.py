"""Largest forward voltage of any p+ junction over its driven n-well, over whole transient runs (R2).

The p+ diffusions in the driven wells: W1 holds S1 (X, A), S3's PMOS half (X, Y) and trim selector 1
(X, EN1); W2 holds S4 (Y, B) and trim selector 2 (Y, EN2). A p+ node above its well forward-biases the
junction; the figure is max over time and pairs of V(p+) - V(well), in volts (negative: never forward),
from --after seconds on (default 20 us: the benches ramp the supplies up over their first 10 us, and
while VDD rises the EAs cannot yet hold the wells: that is power-up, not operation).

Usage: python3 benches/fwd.py RAW [RAW ...] [--prefix xana.xcore.] [--y xana.y] [--after 20e-6]
Prints fwd_max_v = value.
"""
import argparse
import sys

import numpy as np

sys.path.insert(0, __import__("os").path.dirname(__file__))
import rawfile  # noqa: E402

PAIRS = (("x", "w1"), ("a", "w1"), ("en1", "w1"), ("Y", "w1"), ("Y", "w2"), ("b", "w2"), ("en2", "w2"))


def worst(plot, prefix, y, after):
    keep = np.real(rawfile.vector(plot, "time")) >= after
    if not keep.any():
        raise rawfile.RawError(f"no time point after {after} s")

    def v(n):
        return np.real(rawfile.vector(plot, y if n == "Y" else prefix + n))[keep]
    return max(float(np.max(v(p) - v(w))) for p, w in PAIRS)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raws", nargs="+")
    ap.add_argument("--prefix", default="xana.xcore.")
    ap.add_argument("--y", default="xana.y")
    ap.add_argument("--after", type=float, default=20e-6)
    a = ap.parse_args(argv)
    worst_v = max(worst(rawfile.read(r)[-1], a.prefix, a.y, a.after) for r in a.raws)
    print(f"fwd_max_v = {worst_v:.6g}")


if __name__ == "__main__":
    rawfile.cli(main, "fwd")
