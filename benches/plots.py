"""The datasheet's curves (doc/datasheet.md), drawn from the runs of `make datasheet`.

Reads the run folders that `make datasheet` fills under build/datasheet/ (each a `signoff sim --out`
folder) and the block deck's folders beside it (build/blocks/ea_trim.CORNER/) and writes small PNGs into doc/. A run that is missing or cut short
is an error: no curve is drawn from half a run.

    drift_vs_time.png     OUT from 10 ms into the hold, each corner at 70 C, regulation on and off
    leakage_vs_temp.png   net hold-node leakage against temperature, both modes, tt and ff corners
    trim_vs_code.png      follower error against the trim code, 0 / 27 / 70 C (block deck)
    loop_gain.png         regulation loop 1 and 2: |T| and phase, each corner
    bias_startup.png      bias current after a 10 us ramp to 3.0 V, each corner

Usage: python3 benches/plots.py RUNS_DIR OUT_DIR
"""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drift  # noqa: E402
import leakage  # noqa: E402
import pm  # noqa: E402
import rawfile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
FIG = dict(figsize=(5.2, 3.4), dpi=110)


def one(pattern):
    paths = sorted(glob.glob(pattern))
    if len(paths) != 1:
        raise rawfile.RawError(f"{pattern}: {len(paths)} files, expected one")
    return paths[0]


def hold_curve(raw, signal="v(out)"):
    """(t - t_h in s, OUT - OUT(t_h + 10 ms) in mV) over the hold."""
    p = rawfile.read(raw)[-1]
    t = np.real(rawfile.vector(p, "time"))
    v = np.real(rawfile.vector(p, signal))
    t_h = drift.hold_start(t, np.real(rawfile.vector(p, "v(smp)")))
    if t[-1] < t_h + 1.0:
        raise rawfile.RawError(f"{raw}: the hold ends before 1 s")
    k = t >= t_h + 10e-3
    v0 = np.interp(t_h + 10e-3, t, v)
    return t[k] - t_h, (v[k] - v0) * 1e3


def plot_drift(runs, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.4, 3.4), dpi=110)
    for c in CORNERS:
        t, d = hold_curve(one(f"{runs}/on/spec/hold/{c}_*/hold.raw"))
        a1.plot(t, d, color=COLOURS[c], label=c)
        t, d = hold_curve(one(f"{runs}/off/spec/hold_dis/{c}_*/hold_dis.raw"))
        a2.plot(t, d, color=COLOURS[c], label=c)
    a1.set_title("regulation on (limit 3 mV)", fontsize=9)
    a2.set_title("regulation disabled", fontsize=9)
    for a in (a1, a2):
        a.set_xlabel("time in hold (s)")
        a.set_ylabel("OUT - OUT(10 ms) (mV)")
        a.grid(alpha=0.3)
        a.legend(fontsize=8)
    fig.suptitle("held drift at 70 C, extracted core (make datasheet: hold, hold_dis)", fontsize=9)
    fig.tight_layout()
    fig.savefig(f"{out}/drift_vs_time.png")


def plot_leakage(runs, out):
    """Points whose operating point did not solve (no raw file) are left out and named on the plot."""
    fig, ax = plt.subplots(**FIG)
    missing = []
    for c, style in (("tt", "-"), ("ff_hot", "--")):
        rows = []
        for d in sorted(glob.glob(f"{runs}/leak/spec/leakage/{c}_temp_*")):
            temp = float(d.rsplit("_temp_", 1)[1])
            if not (os.path.exists(f"{d}/leak_en.raw") and os.path.exists(f"{d}/leak_dis.raw")):
                missing.append(f"{c} {temp:g} C")
                continue
            i_en = leakage.held_node_current(rawfile.read(f"{d}/leak_en.raw")[-1])
            i_dis = leakage.held_node_current(rawfile.read(f"{d}/leak_dis.raw")[-1])
            rows.append((temp, i_en, i_dis))
        if len(rows) < 2:
            raise rawfile.RawError(f"{runs}/leak: fewer than two leakage runs at {c}")
        temp, i_en, i_dis = (np.array(x) for x in zip(*sorted(rows)))
        ax.semilogy(temp, np.abs(i_dis) * 1e15, "o" + style, color="C3", label=f"disabled, {c}")
        ax.semilogy(temp, np.abs(i_en) * 1e15, "s" + style, color="C0", label=f"on, {c}")
    ax.axhline(15, color="k", lw=0.8, ls=":", label="15 fA (3 mV in 1 s)")
    if missing:
        print("leakage_vs_temp: no operating point at " + ", ".join(missing))
        ax.text(0.02, 0.02, "no operating point: " + ", ".join(missing), transform=ax.transAxes, fontsize=7)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("|net leakage into X| (fA)")
    ax.set_title("hold-node leakage, extracted core (make datasheet: leakage)", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(f"{out}/leakage_vs_temp.png")


def plot_trim(runs, out):
    """Follower error against code, and its departure from the nominal line (k - 15.5) x 0.5 mV."""
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.4, 3.4), dpi=110)
    k = np.arange(32)
    for c in CORNERS:
        for temp, style in (("0", ":"), ("27", "-"), ("70", "--")):
            p = rawfile.read(one(f"{runs}/../blocks/ea_trim.{c}/ea_trim_T{temp}.raw"))[-1]
            e = np.real(rawfile.vector(p, "e"))
            if e.size != 32:
                raise rawfile.RawError(f"ea_trim.{c}, {temp} C: {e.size} codes, expected 32")
            label = f"{c}, {temp} C"
            a1.plot(k, e, style, color=COLOURS[c], label=label if temp == "27" else None)
            a2.plot(k, e - (k - 15.5) * 0.5, style, color=COLOURS[c], label=label)
    a1.set_ylabel("follower error (mV)")
    a2.set_ylabel("error - (k - 15.5) x 0.5 mV (mV)")
    for a in (a1, a2):
        a.set_xlabel("trim code k")
        a.grid(alpha=0.3)
    a1.legend(fontsize=7)
    a2.legend(fontsize=6, ncol=3)
    fig.suptitle("EA follower error against trim code, 0 (dotted), 27, 70 C (dashed); block deck ea_trim, "
                 "schematic", fontsize=8)
    fig.tight_layout()
    fig.savefig(f"{out}/trim_vs_code.png")


def plot_loop(runs, out):
    fig, (am, ap) = plt.subplots(2, 1, figsize=(5.2, 4.6), dpi=110, sharex=True)
    for c in CORNERS:
        d = f"{runs}/on/spec/loop/{c}"
        for k, style in (("1", "-"), ("2", "--")):
            pv = rawfile.read(f"{d}/loop{k}_v.raw")[-1]
            pi = rawfile.read(f"{d}/loop{k}_i.raw")[-1]
            f = np.real(rawfile.vector(pv, "frequency"))
            t = pm.loop_gain(rawfile.vector(pv, f"v(xana.eo{k})"), rawfile.vector(pv, f"v(xana.eo{k}r)"),
                             rawfile.vector(pi, f"i(v.xana.vloop{k})"))
            ph = np.degrees(np.unwrap(np.angle(t)))
            ph -= 360.0 * np.round(ph[0] / 360.0)
            am.semilogx(f, 20 * np.log10(np.abs(t)), style, color=COLOURS[c], label=f"loop {k}, {c}")
            ap.semilogx(f, ph, style, color=COLOURS[c])
    am.axhline(0, color="k", lw=0.6)
    ap.axhline(-180, color="k", lw=0.6)
    am.set_ylabel("|T| (dB)")
    ap.set_ylabel("phase of T (deg)")
    ap.set_xlabel("frequency (Hz)")
    am.set_title("regulation loop gain in hold, extracted core (make datasheet: loop)", fontsize=9)
    am.legend(fontsize=6, ncol=2)
    for a in (am, ap):
        a.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(f"{out}/loop_gain.png")


def plot_startup(runs, out):
    fig, ax = plt.subplots(**FIG)
    for c in CORNERS:
        p = rawfile.read(f"{runs}/on/spec/startup/{c}/startup_0.raw")[-1]
        t = np.real(rawfile.vector(p, "time"))
        ib = np.real(rawfile.vector(p, "ib"))
        ax.plot(t * 1e6, ib * 1e9, color=COLOURS[c], label=c)
    ax.axvline(100, color="k", lw=0.6, ls=":")
    ax.set_xlim(0, 300)
    ax.set_xlabel("time after the ramp starts (us)")
    ax.set_ylabel("EA1 bias current (nA)")
    ax.set_title("bias start-up, 10 us ramp to 3.0 V (make datasheet: startup)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(f"{out}/bias_startup.png")


def main(argv=None):
    runs, out = (argv or sys.argv[1:])[:2]
    os.makedirs(out, exist_ok=True)
    for f in (plot_drift, plot_leakage, plot_trim, plot_loop, plot_startup):
        f(runs, out)
        plt.close("all")


if __name__ == "__main__":
    rawfile.cli(main, "plots")
