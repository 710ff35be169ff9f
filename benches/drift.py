"""Held-baseline drift from a hold transient.

The hold starts at the last falling edge of SMP (vector smp, 1.2 V logic). The drift is the largest
absolute change of the held signal from its value 10 ms into the hold up to 1 s into the hold:

    drift = max |v(t) - v(t_h + 10 ms)|,  t_h + 10 ms <= t <= t_h + 1 s

a magnitude, so a baseline that falls fails its bound as one that rises does. The slope is the
least-squares line over the same window, printed with its sign. A run that ends before t_h + 1 s is
an error, never a shorter window.

Usage: python3 benches/drift.py RAW [--signal v(out)] [--name drift_mv] [--slope-name N] [--start 10e-3]
       [--stop 1.0]
Prints 'NAME = value' (mV) and 'SLOPE_NAME = value' (mV/s, signed).
"""
import argparse
import sys

import numpy as np

sys.path.insert(0, __import__("os").path.dirname(__file__))
import rawfile  # noqa: E402


def hold_start(t, smp, vth=0.6):
    """Time of the last falling crossing of vth by smp; error if smp never falls."""
    above = smp > vth
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise rawfile.RawError("SMP never falls: no hold in this run")
    i = falls[-1]
    return t[i] + (vth - smp[i]) * (t[i + 1] - t[i]) / (smp[i + 1] - smp[i])


def drift(t, v, t_h, start=10e-3, stop=1.0):
    """(drift, slope) of v over [t_h + start, t_h + stop], in the units of v and v per second."""
    t0, t1 = t_h + start, t_h + stop
    if t[-1] < t1 * (1 - 1e-9):
        raise rawfile.RawError(f"run ends at {t[-1]:.6g} s, before the window's end {t1:.6g} s")
    v0 = np.interp(t0, t, v)
    inside = (t >= t0) & (t <= t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([v0], v[inside], [np.interp(t1, t, v)]))
    slope = np.polyfit(tw - t0, vw, 1)[0]
    return float(np.max(np.abs(vw - v0))), float(slope)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw")
    ap.add_argument("--signal", default="v(out)")
    ap.add_argument("--smp", default="v(smp)")
    ap.add_argument("--name", default="drift_mv")
    ap.add_argument("--slope-name", default="drift_slope_mv_s")
    ap.add_argument("--start", type=float, default=10e-3)
    ap.add_argument("--stop", type=float, default=1.0)
    a = ap.parse_args(argv)
    plot = rawfile.read(a.raw)[-1]
    t = np.real(rawfile.vector(plot, "time"))
    t_h = hold_start(t, np.real(rawfile.vector(plot, a.smp)))
    d, s = drift(t, np.real(rawfile.vector(plot, a.signal)), t_h, a.start, a.stop)
    print(f"{a.name} = {d * 1e3:.6g}")
    print(f"{a.slope_name} = {s * 1e3:.6g}")


if __name__ == "__main__":
    rawfile.cli(main, "drift")
