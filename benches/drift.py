"""Held-baseline drift: the largest excursion from the 10 ms level over 10 ms to 1 s of hold.

The hold starts at the last falling edge of SMP (vector smp, 1.2 V logic). The drift is the largest
absolute change of the held signal from its value 10 ms into the hold up to 1 s into the hold:

    drift = max |v(t) - v(t_h + 10 ms)|,  t_h + 10 ms <= t <= t_h + 1 s

a magnitude, so a baseline that falls fails its bound as one that rises does. The slope is the
least-squares line over the same window, printed with its sign. A run that ends before t_h + 1 s is
an error, never a shorter window.

The numerical floor (the design review, R5): the figure must move less
than 10 % when the solver's tolerances change by a decade, and a null node (the same hold with every
switch an ideal open) must drift less than a tenth of it. Each --compare TAG=RAW_TAG (the same hold
at other tolerances) prints that run's drift as drift_TAG_mv, its slope and its change in per cent as
TAG_change_pct; --null SIGNAL prints the drift of SIGNAL in RAW (the null node) as null_drift_mv and
its ratio to the figure as null_ratio. A criterion missed is an error (exit status 1) after the
figures are printed, as is a simulator log (--log) that shows a failed or aborted analysis or a
rejected option ('too many args', the design review's F8).

Usage: python3 benches/drift.py RAW [--signal v(out)] [--name drift_mv] [--slope-name N] [--start 10e-3]
       [--stop 1.0] [--compare TAG=RAW_TAG ...] [--null v(xn)] [--log run.log]
Prints 'NAME = value' (mV) and 'SLOPE_NAME = value' (mV/s, signed), then the figures above.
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


TOL_CHANGE_MAX = 0.10  # relative change of the figure when a tolerance moves by a decade
NULL_RATIO_MAX = 0.10  # null drift over the figure
LOG_ERRORS = ("too many args", "aborted", "failed", "timestep too small")


def run_drift(path, signal, smp, start, stop):
    """(drift, slope) of signal in the last plot of a raw file."""
    plot = rawfile.read(path)[-1]
    t = np.real(rawfile.vector(plot, "time"))
    t_h = hold_start(t, np.real(rawfile.vector(plot, smp)))
    return drift(t, np.real(rawfile.vector(plot, signal)), t_h, start, stop)


def floor_errors(d, others=(), d_null=None):
    """The numerical-floor criteria missed, as messages: others are (tag, drift) of the same hold at
    other tolerances, d_null the null node's drift."""
    errs = []
    for tag, d_o in others:
        if abs(d_o - d) > TOL_CHANGE_MAX * d:
            errs.append(f"the drift moves by {abs(d_o - d) / d:.1%} in the run {tag}")
    if d_null is not None and d_null > NULL_RATIO_MAX * d:
        errs.append(f"the null node drifts {d_null / d:.2f} of the figure")
    return errs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw")
    ap.add_argument("--signal", default="v(out)")
    ap.add_argument("--smp", default="v(smp)")
    ap.add_argument("--name", default="drift_mv")
    ap.add_argument("--slope-name", default="drift_slope_mv_s")
    ap.add_argument("--start", type=float, default=10e-3,
                    help="start of the window after SMP falls, in s (the level here is the reference)")
    ap.add_argument("--stop", type=float, default=1.0,
                    help="end of the window after SMP falls, in s")
    ap.add_argument("--compare", action="append", default=[], metavar="TAG=RAW")
    ap.add_argument("--null")
    ap.add_argument("--log")
    a = ap.parse_args(argv)
    if a.log:
        rawfile.check_log(a.log, LOG_ERRORS)
    d, s = run_drift(a.raw, a.signal, a.smp, a.start, a.stop)
    print(f"{a.name} = {d * 1e3:.6g}")
    print(f"{a.slope_name} = {s * 1e3:.6g}")
    if (a.compare or a.null) and d <= 0:
        raise rawfile.RawError("a drift of zero: no floor criterion can be judged against it")
    others, d_null = [], None
    for item in a.compare:
        tag, eq, path = item.partition("=")
        if not (tag and eq and path):
            raise ValueError(f"--compare {item!r}: expected TAG=RAW")
        d_o, s_o = run_drift(path, a.signal, a.smp, a.start, a.stop)
        print(f"drift_{tag}_mv = {d_o * 1e3:.6g}")
        print(f"drift_{tag}_slope_mv_s = {s_o * 1e3:.6g}")
        print(f"{tag}_change_pct = {100 * abs(d_o - d) / d:.4g}")
        others.append((tag, d_o))
    if a.null:
        d_null, _ = run_drift(a.raw, a.null, a.smp, a.start, a.stop)
        print(f"null_drift_mv = {d_null * 1e3:.6g}")
        print(f"null_ratio = {d_null / d:.4g}")
    errs = floor_errors(d, others, d_null)
    if errs:
        raise rawfile.RawError("; ".join(errs) + ": the figure is not above the numerical floor")


if __name__ == "__main__":
    rawfile.cli(main, "drift")
