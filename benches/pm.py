"""Loop gain and phase margin by Tian's double injection, the loop left closed.

At the break point a series voltage source VINJ (its + node on the loop's input side r, its - node on
the driven side f) and a shunt current source into f are placed; two AC runs are written:
  voltage run (VINJ ac 1, current 0):  Tv = -v(f) / v(r)
  current run (VINJ ac 0, current ac 1 into f): Ti = I / i_r - 1, with i_r = -i(vinj) the current
                                                  that leaves f towards r through VINJ
and the loop gain, free of the loading at the break (Middlebrook, Tian), is

    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)   =>   T = (Tv*Ti - 1) / (Tv + Ti + 2).

The phase margin is 180 deg plus the unwrapped phase of T where |T| crosses 1, the worst over every
crossing. T must be real and positive well below crossover (negative feedback); a loop whose sign is
flipped, whose gain never falls through 1 inside the sweep, or a cut-short raw file, is an error.

With --op RAW --ref v(vref) --near NODE ..., the run fails unless every NODE of the operating point
sits within --within volts (1 mV) of the reference; with --log FILE it fails if the simulator fell
back to a transient operating point (R8: a margin measured off the EA's input range is no margin).

Usage: python3 benches/pm.py VRUN.raw IRUN.raw [--f v(f)] [--r v(r)] [--vinj i(vinj)] [--tag 1]
       [--op OP.raw --ref v(vref) --near v(x) v(a) ... --within 1e-3] [--log run.log]
       [--figure NAME]
Prints pm_deg (or --figure NAME), and ugf_hz_TAG, dc_gain_db_TAG, pm_deg_TAG.
"""
import argparse
import sys

import numpy as np

sys.path.insert(0, __import__("os").path.dirname(__file__))
import rawfile  # noqa: E402


def loop_gain(vf, vr, ivinj, i_inj=1.0):
    """T from the voltage run's v(f), v(r) and the current run's i(vinj) (injected current i_inj)."""
    tv = -vf / vr
    ti = i_inj / (-ivinj) - 1.0
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(freq, t):
    """(phase margin in degrees, unity-gain frequency, DC gain in dB) of loop gain t.

    T must be positive well below crossover (negative feedback): at the lowest frequency its real part
    is positive (phase within 90 deg of zero), or the loop is an error. Every frequency where |T| crosses 1 is
    judged, and the worst margin is returned with its frequency."""
    mag = np.abs(t)
    if mag[0] < 1.0:
        raise rawfile.RawError("the loop gain is below 1 at the lowest frequency")
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360.0 * np.round(ph[0] / 360.0)
    if abs(ph[0]) >= 90.0:
        raise rawfile.RawError(f"the loop gain is not positive below crossover (phase {ph[0]:.1f} deg "
                               "at the lowest frequency): positive feedback or a wrong sign")
    cross = np.nonzero((mag[:-1] >= 1.0) != (mag[1:] >= 1.0))[0]
    if cross.size == 0 or mag[-1] >= 1.0:
        raise rawfile.RawError("the loop gain does not fall through 1 inside the sweep")
    worst = None
    for i in cross:
        lf = np.log10(freq[i:i + 2])
        lm = np.log10(mag[i:i + 2])
        x = (0.0 - lm[0]) / (lm[1] - lm[0])
        fu = 10 ** (lf[0] + x * (lf[1] - lf[0]))
        pm = 180.0 + ph[i] + x * (ph[i + 1] - ph[i])
        if worst is None or pm < worst[0]:
            worst = (float(pm), float(fu))
    return worst[0], worst[1], float(20 * np.log10(mag[0]))


def check_op(path, ref, nodes, within):
    plot = rawfile.read(path)[-1]
    vref = float(np.real(rawfile.vector(plot, ref)[0]))
    for n in nodes:
        v = float(np.real(rawfile.vector(plot, n)[0]))
        if abs(v - vref) > within:
            raise rawfile.RawError(f"{n} = {v:.6f} V is {1e3 * (v - vref):.3f} mV from {ref}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("vrun")
    ap.add_argument("irun")
    ap.add_argument("--f", default="v(f)")
    ap.add_argument("--r", default="v(r)")
    ap.add_argument("--vinj", default="i(vinj)")
    ap.add_argument("--tag", default="1")
    ap.add_argument("--op")
    ap.add_argument("--ref", default="v(vref)")
    ap.add_argument("--near", nargs="*", default=[])
    ap.add_argument("--within", type=float, default=1e-3)
    ap.add_argument("--log")
    ap.add_argument("--figure", default="pm_deg", help="name under which the margin is printed")
    a = ap.parse_args(argv)
    if a.log:
        rawfile.check_log(a.log)
    if a.op:
        check_op(a.op, a.ref, a.near, a.within)
    pv, pi = rawfile.read(a.vrun)[-1], rawfile.read(a.irun)[-1]
    freq = np.real(rawfile.vector(pv, "frequency"))
    if not np.array_equal(freq, np.real(rawfile.vector(pi, "frequency"))):
        raise rawfile.RawError("the two runs have different frequency points")
    t = loop_gain(rawfile.vector(pv, a.f), rawfile.vector(pv, a.r), rawfile.vector(pi, a.vinj))
    pm, fu, a0 = margin(freq, t)
    print(f"ugf_hz_{a.tag} = {fu:.6g}")
    print(f"dc_gain_db_{a.tag} = {a0:.6g}")
    print(f"pm_deg_{a.tag} = {pm:.6g}")
    print(f"{a.figure} = {pm:.6g}")


if __name__ == "__main__":
    rawfile.cli(main, "pm")
