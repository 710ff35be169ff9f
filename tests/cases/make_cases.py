"""Writes the synthetic raw files in tests/cases/ that the script tests read (generated files: run
`python3 tests/cases/make_cases.py` to make them again; they are committed with this generator).

- ramp_up.raw, ramp_down.raw: SMP falls at 0.1 s, then v(out) is a straight line of known slope,
  +2.5 mV/s and -4 mV/s, from 1.5 V; ASCII.
- hold_main.raw, hold_lo_ok.raw, hold_lo_bad.raw, hold_null_bad.raw: SMP falls at 0.1 s, then v(out)
  and the null node v(xn) are straight lines: v(out) at -0.3 mV/s (main), -0.31 mV/s (a lower-
  tolerance run 3.3 % off) and -0.4 mV/s (33 % off); v(xn) at +0.01 mV/s, and +0.06 mV/s (a null
  node at 0.2 of the figure); ASCII.
- hold_bump.raw: SMP falls at 0.1 s, then v(out) rises at 1 mV/s for 0.5 s and falls at 1 mV/s back
  to its starting level at 1 s of hold: 0.49 mV above its 10 ms value at the peak, 0.01 mV below it
  at the end; ASCII.
- truncated.raw: a binary transient whose data stop short of its header's point count.
- leak_en.raw, leak_dis.raw, leak_en_lo.raw, leak_dis_lo.raw, leak_en_far.raw: operating points with
  known device terminal currents (an NMOS n+ junction and a PMOS p+ junction on the held node, the
  PMOS's with the model's type sign), and a probe reading i(vpx); leak_en_far.raw has moved 25 %,
  leak_en_hi.raw 7.5 % (more than leak_en_lo.raw's 5 %, inside the 10 % bound).
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def header(names, npts, plot, flags="real"):
    lines = ["Title: synthetic case of the AMALF script tests", "Date: none",
             f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {npts}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if n == 'time' else 'voltage'}" for i, n in enumerate(names)]
    return "\n".join(lines) + "\n"


def write_ascii(path, names, cols, plot="Transient Analysis"):
    npts = len(cols[0])
    with open(path, "w") as f:
        f.write(header(names, npts, plot) + "Values:\n")
        for p in range(npts):
            f.write(f" {p}\t{cols[0][p]:.15e}\n")
            for c in cols[1:]:
                f.write(f"\t{c[p]:.15e}\n")


def write_binary(path, names, cols, keep=None):
    data = np.column_stack(cols).astype("<f8").ravel()
    if keep is not None:
        data = data[:keep]
    with open(path, "wb") as f:
        f.write((header(names, len(cols[0]), "Transient Analysis") + "Binary:\n").encode())
        f.write(data.tobytes())


def ramp(slope):
    t = np.concatenate((np.linspace(0, 0.1, 11), 0.1 + np.logspace(-6, np.log10(1.2), 200)))
    smp = np.where(t < 0.1, 1.2, 0.0)
    smp[10] = 0.6  # the edge: crosses 0.6 V at exactly 0.1 s
    out = 1.5 + slope * np.clip(t - 0.1, 0, None)
    return ["time", "v(smp)", "v(out)"], [t, smp, out]


def bump():
    t = np.concatenate((np.linspace(0, 0.1, 11), 0.1 + np.linspace(0, 1.2, 241)[1:]))
    smp = np.where(t < 0.1, 1.2, 0.0)
    smp[10] = 0.6
    held = np.clip(t - 0.1, 0, None)
    out = 1.5 + 1e-3 * np.minimum(held, np.clip(1.0 - held, 0, None))
    return ["time", "v(smp)", "v(out)"], [t, smp, out]


def hold(out_slope, null_slope):
    names, cols = ramp(out_slope)
    t = cols[0]
    return names + ["v(xn)"], cols + [1.5 + null_slope * np.clip(t - 0.1, 0, None)]


if __name__ == "__main__":
    write_ascii(os.path.join(HERE, "ramp_up.raw"), *ramp(+2.5e-3))
    write_ascii(os.path.join(HERE, "ramp_down.raw"), *ramp(-4e-3))
    for name, out_slope, null_slope in (("main", -0.3e-3, 0.01e-3), ("lo_ok", -0.31e-3, 0.01e-3),
                                        ("lo_bad", -0.4e-3, 0.01e-3), ("null_bad", -0.3e-3, 0.06e-3)):
        write_ascii(os.path.join(HERE, f"hold_{name}.raw"), *hold(out_slope, null_slope))
    write_ascii(os.path.join(HERE, "hold_bump.raw"), *bump())
    names, cols = ramp(+2.5e-3)
    write_binary(os.path.join(HERE, "truncated.raw"), names, cols, keep=len(cols[0]) * 3 - 100)
    # (NMOS [ide], PMOS [ise] as the model reports it): net into the node = -(n - p)
    for name, n, p in (("en", 2.0e-15, 0.0), ("dis", 2.0e-15, 152e-15), ("en_lo", 1.9e-15, 0.0),
                       ("dis_lo", 2.0e-15, 152e-15), ("en_far", 2.5e-15, 0.0),
                       ("en_hi", 2.15e-15, 0.0)):
        write_ascii(os.path.join(HERE, f"leak_{name}.raw"),
                    ["v(x)", "i(vpx)", "@n.xa.nsg13_hv_nmos[ide]", "@n.xb.nsg13_hv_pmos[ise]"],
                    [np.array([1.5]), np.array([p - n + 0.3e-15]), np.array([n]), np.array([p])],
                    plot="Operating Point")
