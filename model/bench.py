"""The model bench: block runs at the corner, the model's parameters from them, the model against the extracted core's 1 s hold.

A command bench of signoff/amalf.toml (bench model). It simulates through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (benches/bench.py writes each run copy) in sub-folders of $SIGNOFF_DIR:

  dev/   benches/model/devices.sp: junction sweeps of sg13_hv_nmos and _pmos and the PMOS's GIDL
         sweep (gate and well together) at 27, 50 and 85 C (and at the bench temperature, a check of
         the junction fit only), channel sweeps and gate capacitance at the bench temperature;
  hold/  benches/hold.sp, its trim at 27 C and its first 1 s hold at the bench temperature only
         (--first-hold), with the held node's terminal nets and the well nets added to its hold.raw
         and EO1, EO2 to its trim.raw: the transistors' drift, the trim codes, the follower errors
         at 27 C (the trim's last sample-phase point), the step at the sample-to-hold edge, and the
         levels of the hold from which the operating points start;
  dis/   benches/model/hold_dis.sp: the same codes, regulation disabled, a 12 ms hold: the terminal
         voltages in that mode (a transient from power-up, so no starting guess can hide a slip),
         and every terminal current on X and Y, whose sum at 10 ms is the transistors' REG_DIS
         leakage as the leakage bench defines it;
  op/    benches/model/op.sp with those codes: the hold operating point, regulation enabled (every
         terminal voltage of every device on X and Y), the held node's capacitance, the sample-phase
         follower errors at two codes at the bench temperature, .noise at OUT;
         and at 27 C, the trim's temperature, each EA's gain A0 in hold (its loop's gain at 1 mHz,
         Tian's double injection at vloop k);
  lsdn/  benches/model/lsdn.sp: amalf_lsdn's read-back threshold at 27 C. With A0 and the
         follower's level it gives the comparator-to-follower shift; the model's trim code takes
         it, and is printed beside the code that the transistors' trim found.

The model (model/amalf_model.py) takes the devices on X and Y, with their geometry, from the
netlist, their terminal voltages from the operating points, and the parameters fitted to the sweeps;
it reads a terminal current of the circuit only to print the transistors' REG_DIS leakage beside its
own. It writes its parameters to $SIGNOFF_DIR/model_params.json and prints figures as 'name = value'.
Any failed run, missing raw file or vector, or fit out of range is an error (exit 1) with no figure
after it.

    drift_error_ratio = |model change - transistor change| / max(0.25 |transistor drift|, 0.3 mV)

where a change is V(1 s) - V(10 ms) of hold (signed) and the drift is the hold bench's figure (the
largest |V(t) - V(10 ms)|). Usage (from the project root, under signoff): python3 model/bench.py
"""
import contextlib
import io
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import bench  # noqa: E402
import drift  # noqa: E402
import leakage  # noqa: E402
import pm  # noqa: E402
import rawfile  # noqa: E402
from model import amalf_model as am  # noqa: E402

JUNCTION_TEMPS = (27.0, 50.0, 85.0)
# junction geometries of benches/model/devices.sp: (as, ps, w) of each of the two junctions
JUNCTION_GEOMS = [(0.102e-12, 1.28e-6, 0.3e-6), (1.02e-12, 1.28e-6, 0.3e-6),
                  (0.102e-12, 12.8e-6, 0.3e-6), (1.02e-12, 6.68e-6, 3e-6)]
CHANNEL_SIZE = {"nmos": (0.3e-6, 0.45e-6), "pmos": (0.3e-6, 0.4e-6)}
CAP_WL = (10e-6, 10e-6)
AC_F = 1e6                      # gate capacitance frequency
HOLD_AC_F = 10.0                # held-node capacitance frequency
NOISE_BAND = (0.5, 150.0)       # Hz
ALLOT = {"gate_a": 1e-15, "mim_a": 1e-15}   # gate and MIM leakage budgets, unmodelled in the kit
SAMPLE_TO_HOLD = {"p1b": +1, "p3": +1, "p3b": -1}   # gate nets that switch at the edge: sign of the swing
# the wells and well selects, whose starting levels the operating points take from the hold transient
WELL_NETS = {"w1": "xana.xcore.w1", "w2": "xana.xcore.w2", "ws1": "xana.ws1", "ws1b": "xana.ws1b",
             "ws2": "xana.ws2", "ws2b": "xana.ws2b"}
KIT_Z1, KIT_Z2, KIT_WMIN = 0.34e-6, 0.38e-6, 0.15e-6  # the kit's diffusion lengths when as = 0
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise BenchError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


# --- the devices on the held node, from the netlist -----------------------------------------------

def top_nets(op_include):
    """The nets that amalf_ana's ports meet in the operating-point include (its xana line)."""
    for s in bench.lines_of(op_include):
        w = s.split()
        if w[0] == "xana":
            return w[1:-1]
    raise BenchError(f"{op_include}: no xana line")


def held_devices(netlist, op_include):
    """Every MOS with a terminal on X or Y: type, nets, W, L, junction geometry (the kit's defaults
    where the netlist gives as = 0), and which terminals are on the held node."""
    subs = bench.subckts(netlist, os.path.join(ROOT, "cells", "amalf_ana.spice"))
    if "amalf_core" not in subs or "amalf_ana" not in subs:
        raise BenchError(f"{netlist}: no amalf_core or amalf_ana")
    devs = []
    for inst, model, conn, p in bench.leaves(subs, "amalf_ana", "xana", top_nets(op_include)):
        if model not in bench.MOS:
            continue
        roles = dict(zip("dgsb", conn))
        held = [t for t in "dgsb" if roles[t] in bench.HELD]
        if not held:
            continue
        w, l = spice_number(p.get("w", "0")), spice_number(p.get("l", "0"))
        ng = spice_number(p.get("ng", "1"))
        m = spice_number(p.get("m", "1"))
        if w <= 0 or l <= 0 or m != 1:
            raise BenchError(f"{inst}: w {w}, l {l}, m {m}: the model takes single devices of given size")
        geo = {k: spice_number(p.get(k, "0")) for k in ("as", "ad", "ps", "pd")}
        if not {"d", "s"} & set(held):
            pass                                  # only its gate on the held node
        elif geo["as"] <= 1e-50 and ng % 2 == 1:   # the kit's own defaults (sg13g2_moshv_mod.lib)
            wf = max(w / ng, KIT_WMIN)
            a = wf * (KIT_Z1 + (ng - 1) / 2 * KIT_Z2)
            pe = 2 * (wf * ((ng - 1) / 2 + 1) + KIT_Z1 + (ng - 1) / 2 * KIT_Z2)
            geo = {"as": a, "ad": a, "ps": pe, "pd": pe}
        elif geo["as"] <= 1e-50:
            raise BenchError(f"{inst}: an even finger count with no junction geometry")
        pre = spice_number(p.get("pre_layout", "1"))
        devs.append(dict(name=inst, type="n" if model.endswith("nmos") else "p", held=held,
                         w=w, l=l, pre_layout=int(pre), **roles, **geo))
    if not devs:
        raise BenchError("no device on the held nodes")
    return devs


# --- runs ---------------------------------------------------------------------------------------

def run(deck, rundir, env, first_hold=False, sets=None, writes=None):
    """Run deck through benches/bench.py's run copy in rundir; return the figures it echoed."""
    os.makedirs(rundir, exist_ok=True)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        bench.run_deck(os.path.join(ROOT, deck), env["NETLIST"], env["HEADER"], rundir, first_hold, sets, writes)
    figs = {}
    for s in out.getvalue().splitlines():
        k, _, v = s.partition(" = ")
        figs[k.strip()] = float(v)
    return figs


def op_plot(path):
    plots = rawfile.read(path)
    p = plots[-1]
    if any(v.size != 1 for k, v in p.items() if not k.startswith("_")):
        raise BenchError(f"{path}: not an operating point")
    return p


def value(plot, name):
    return float(np.real(rawfile.vector(plot, name)[0]))


def voltages(plot, nets):
    """net -> voltage at an operating point; ground ("0") is 0 V."""
    v = {n: value(plot, f"v({n})") for n in nets if n != "0"}
    v["0"] = 0.0
    return v


def check_temp(plot, want, what):
    t = float(np.real(rawfile.vector(plot, "v(tread)"))[0])
    if abs(t - want) > 0.01:
        raise BenchError(f"{what} ran at {t} C, not {want} C")


# --- parameters from the sweeps -----------------------------------------------------------------

def junction_params(devdir, temps):
    """Per type: fit over JUNCTION_TEMPS; currents are one junction's (the device has two)."""
    out, rms = {}, {}
    for typ, tag in (("nmos", "xn"), ("pmos", "xp")):
        cur, v = None, None
        for ti, t in enumerate(temps):
            p = rawfile.read(os.path.join(devdir, f"jun_{t:g}.raw"))[-1]
            check_temp(p, t, f"junction sweep {t:g} C")
            v = np.real(rawfile.vector(p, "v(v-sweep)"))
            if cur is None:
                cur = np.zeros((len(JUNCTION_GEOMS), len(temps), v.size))
            for gi in range(len(JUNCTION_GEOMS)):
                ib = np.real(rawfile.vector(p, f"i(@n.{tag}{gi + 1}.nsg13_hv_{typ}[ibe])"))
                # reverse current of one junction, n side to p side: out of an NMOS's bulk; into a
                # PMOS's well, which the kit's model reports with the type's sign: -ib/2 for both
                cur[gi, ti] = -ib / 2.0
        out[typ], rms[typ] = am.fit_junction(v, temps, JUNCTION_GEOMS, np.array(cur))
    return out, rms, v


def gidl_params(devdir, temps, devs):
    """PMOS GIDL per edge: the gate-on-well device (xg4 drawn before layout, xg5 extracted, as the held
    PMOS are) less xp4 (gate on the drain), same geometry, halved."""
    pre = {d["pre_layout"] for d in devs if d["type"] == "p" and {"d", "s"} & set(d["held"])}
    if len(pre) != 1:
        raise BenchError(f"held PMOS with pre_layout {sorted(pre)}: one value expected")
    dev = "xg4" if pre.pop() else "xg5"
    cur, v = [], None
    for t in temps:
        p = rawfile.read(os.path.join(devdir, f"jun_{t:g}.raw"))[-1]
        v = np.real(rawfile.vector(p, "v(v-sweep)"))
        ib_g = np.real(rawfile.vector(p, f"i(@n.{dev}.nsg13_hv_pmos[ibe])"))
        ib_j = np.real(rawfile.vector(p, "i(@n.xp4.nsg13_hv_pmos[ibe])"))
        cur.append(-(ib_g - ib_j) / 2.0)
    return am.fit_gidl(v, temps, np.array(cur), JUNCTION_GEOMS[3][2])


def junction_check(devdir, temp, jpar, v_check):
    """Fit against the sweep at the bench temperature (not used in the fit): per-cent error of the
    held-node geometry at each type's check voltage."""
    p = rawfile.read(os.path.join(devdir, f"jun_{temp:g}.raw"))[-1]
    check_temp(p, temp, "junction check sweep")
    v = np.real(rawfile.vector(p, "v(v-sweep)"))
    err = {}
    for typ, tag in (("nmos", "xn"), ("pmos", "xp")):
        meas = -np.real(rawfile.vector(p, f"i(@n.{tag}1.nsg13_hv_{typ}[ibe])")) / 2.0
        i = int(np.argmin(abs(v - v_check[typ])))
        pred = am.junction_current(v[i], temp, *JUNCTION_GEOMS[0], jpar[typ])
        err[typ] = 100.0 * (pred - meas[i]) / meas[i]
    return err


def channel_params(devdir, temp):
    p = rawfile.read(os.path.join(devdir, "chan.raw"))[-1]
    check_temp(p, temp, "channel sweep")
    vg = np.real(rawfile.vector(p, "v(v-sweep)"))
    out = {}
    # NMOS: source current; PMOS: gate at -V, drain at -1 V, source current with the type's sign
    i_n = np.real(rawfile.vector(p, "i(@n.xnc.nsg13_hv_nmos[ise])"))
    i_p = np.real(rawfile.vector(p, "i(@n.xpc.nsg13_hv_pmos[ise])"))
    out["nmos"] = am.fit_channel(vg, i_n, temp, *CHANNEL_SIZE["nmos"])
    out["pmos"] = am.fit_channel(vg, i_p, temp, *CHANNEL_SIZE["pmos"])
    return out


def gate_params(devdir):
    p = rawfile.read(os.path.join(devdir, "cap.raw"))[-1]
    w, l = CAP_WL
    c = lambda n: abs(float(np.imag(rawfile.vector(p, n)[0]))) / (2 * math.pi * AC_F)  # noqa: E731
    out = {}
    for typ, on, off in (("nmos", "i(vgcn)", "i(vdco)"), ("pmos", "i(vgpn)", "i(vdpo)")):
        c_ov2 = c(off)                          # gate to drain and source, off
        out[typ] = {"cox": (c(on) - c_ov2) / (w * l), "cov": c_ov2 / (2 * w)}
    return out


# --- the model's figures --------------------------------------------------------------------------

def injection_switches(devs, v, par, vdd):
    """The switches that move at the sample-to-hold edge (gate nets in SAMPLE_TO_HOLD), each with its
    channel charge at the edge and its overlap on the held node."""
    sw = []
    for d in devs:
        gate = d["g"].rsplit(".", 1)[-1]
        if gate not in SAMPLE_TO_HOLD:
            continue
        nmos = d["type"] == "n"
        typ = "nmos" if nmos else "pmos"
        sign = SAMPLE_TO_HOLD[gate]
        turning_on = (sign > 0) == nmos
        chan_held = [t for t in ("d", "s") if t in d["held"]]
        vs = v[d[chan_held[0]]]
        vsb = abs(vs - v[d["b"]])
        ch, g = par["channel"][typ], par["gate"][typ]
        vth = abs(ch["vth"]) + (ch["n"] - 1.0) * vsb
        v_on_gate = vdd if nmos else 0.0
        q = am.channel_charge(d["w"], d["l"], g["cox"], abs(v_on_gate - vs) - vth)
        frac = 1.0 if (turning_on or len(chan_held) == 2) else 0.5
        sw.append({"name": d["name"], "q": q, "sign": sign, "frac": frac,
                   "c_ov": g["cov"] * d["w"] * len(chan_held), "dv_gate": sign * vdd})
    if not sw:
        raise BenchError("no switch on the held node moves at the sample-to-hold edge")
    return sw


def levels_at(path, nets, dt):
    """Net voltages of a transient at dt after the last fall of SMP (dt < 0: before it)."""
    p = rawfile.read(path)[-1]
    t = np.real(rawfile.vector(p, "time"))
    t_h = drift.hold_start(t, np.real(rawfile.vector(p, "v(smp)")))
    if not t[0] <= t_h + dt <= t[-1]:
        raise BenchError(f"{path}: no point at {dt:g} s from the hold's start")
    v = {n: float(np.interp(t_h + dt, t, np.real(rawfile.vector(p, f"v({n})")))) for n in nets if n != "0"}
    v["0"] = 0.0
    return v


def terminal_currents_at(path, dt):
    """The saved device terminal currents (@...[ide] and the like) of a transient at dt after the
    last fall of SMP, each as a one-point vector, as an operating point holds them."""
    p = rawfile.read(path)[-1]
    t = np.real(rawfile.vector(p, "time"))
    t_h = drift.hold_start(t, np.real(rawfile.vector(p, "v(smp)")))
    if not t[0] <= t_h + dt <= t[-1]:
        raise BenchError(f"{path}: no point at {dt:g} s from the hold's start")
    # a transient names them i(@...), an operating point @...
    names = {k: k[2:-1] if k.startswith("i(@") else k for k in p}
    return {names[k]: np.array([np.interp(t_h + dt, t, np.real(v))]) for k, v in p.items()
            if names[k].startswith("@") and names[k].endswith(leakage.TERMINALS)}


def trim_end(path, nets):
    """Follower errors (EO1 - X, EO2 - Y), the outputs EO1, EO2 and the voltages of nets at the last
    point of the trim transient: 27 C, the found codes, SMP still high and both CAL low (the EAs
    followers)."""
    p = rawfile.read(path)[-1]
    last = lambda n: float(np.real(rawfile.vector(p, n))[-1])  # noqa: E731
    if not last("v(smp)") > 0.6:
        raise BenchError(f"{path}: the trim transient ends out of the sample phase")
    errors = (last("v(xana.eo1)") - last("v(xana.xcore.x)"), last("v(xana.eo2)") - last("v(xana.y)"))
    return errors, (last("v(xana.eo1)"), last("v(xana.eo2)")), {n: last(f"v({n})") for n in nets}


def read_back_threshold(path):
    """amalf_lsdn's threshold: the input at which its output crosses half of VDDD, rising input."""
    p = rawfile.read(path)[-1]
    check_temp(p, 27.0, "read-back threshold sweep")
    half = 0.5 * float(np.real(rawfile.vector(p, "v(vddd)"))[0])
    return am.threshold(np.real(rawfile.vector(p, "v(lt_in)")), np.real(rawfile.vector(p, "v(lt_out)")), half)


def ea_gain(opdir, i):
    """EA k's gain at the held level, 27 C: |T| of its regulation loop at 1 mHz by Tian's double
    injection at vloop k (benches/pm.py's loop_gain); T must be real and positive (negative feedback)."""
    runs = [rawfile.read(os.path.join(opdir, f"a0_{i + 1}{r}.raw"))[-1] for r in "vi"]
    f, r, vinj = f"v(xana.eo{i + 1})", f"v(xana.eo{i + 1}r)", f"i(v.xana.vloop{i + 1})"
    t = complex(pm.loop_gain(rawfile.vector(runs[0], f)[0], rawfile.vector(runs[0], r)[0],
                             rawfile.vector(runs[1], vinj)[0]))
    if not (t.real > 0 and abs(t.imag) < 0.05 * t.real):
        raise BenchError(f"EA{i + 1}: loop gain at 1 mHz {t:.4g}: not real and positive")
    return abs(t)


def hold_figures(holddir):
    """From the hold run: the transistors' drift (as the hold bench), the signed change, the step
    of X at the sample-to-hold edge."""
    path = os.path.join(holddir, "hold.raw")
    d, slope = drift.run_drift(path, "v(out)", "v(smp)", 10e-3, 1.0)
    p = rawfile.read(path)[-1]
    t = np.real(rawfile.vector(p, "time"))
    t_h = drift.hold_start(t, np.real(rawfile.vector(p, "v(smp)")))
    out = np.real(rawfile.vector(p, "v(out)"))
    change = float(np.interp(t_h + 1.0, t, out) - np.interp(t_h + 10e-3, t, out))
    x = np.real(rawfile.vector(p, "v(xana.xcore.x)"))
    step = float(np.interp(t_h + 1e-3, t, x) - np.interp(t_h - 1e-6, t, x))
    return d, slope, change, step


def main():
    t_start = time.time()
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("NETLIST", "HEADER", "DIR", "TEMP", "VDD", "CORNER")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError("not run by signoff: no " + ", ".join(f"$SIGNOFF_{k}" for k in missing))
    temp, vdd, rundir = float(env["TEMP"]), float(env["VDD"]), env["DIR"]
    op_inc = os.path.join(ROOT, "benches", "inc", "ana_op.sp")
    devs = held_devices(env["NETLIST"], op_inc)
    nets = sorted({d[t] for d in devs for t in "dgsb"} - {"0"})

    # 1. single devices
    devdir = os.path.join(rundir, "dev")
    jtemps = list(JUNCTION_TEMPS) + ([temp] if temp not in JUNCTION_TEMPS else [])
    run("benches/model/devices.sp", devdir, env, sets={"jtemps": "( " + " ".join(f"{t:g}" for t in jtemps) + " )"})
    jpar, jrms, _ = junction_params(devdir, JUNCTION_TEMPS)
    gidl, gidl_rms = gidl_params(devdir, JUNCTION_TEMPS, devs)
    cpar = channel_params(devdir, temp)
    gpar = gate_params(devdir)

    # 2. the transistors' hold (trim at 27 C, first hold)
    holddir = os.path.join(rundir, "hold")
    hf = run("benches/hold.sp", holddir, env, first_hold=True,
             writes={"hold.raw": [f"v({n})" for n in sorted(set(nets) | set(WELL_NETS.values()))],
                     "trim.raw": ["v(xana.eo1)", "v(xana.eo2)", "v(xana.ws1)", "v(xana.ws1b)",
                                  "v(xana.ws2)", "v(xana.ws2b)"]})
    for k in ("trim_code1", "trim_code2", "trim_done", "hold_temp_c"):
        if k not in hf:
            raise BenchError(f"hold run: no {k} in its log")
    if hf["trim_done"] != 1 or abs(hf["hold_temp_c"] - temp) > 0.01:
        raise BenchError(f"hold run: trim_done {hf['trim_done']}, hold at {hf['hold_temp_c']} C")
    rawfile.check_log(os.path.join(holddir, "run.log"), drift.LOG_ERRORS)
    k1, k2 = int(hf["trim_code1"]), int(hf["trim_code2"])
    t_drift, t_slope, t_change, t_step = hold_figures(holddir)

    hold_raw = os.path.join(holddir, "hold.raw")
    v_tran = levels_at(hold_raw, nets, 10e-3)
    wells_hold = levels_at(hold_raw, WELL_NETS.values(), 10e-3)

    # 3. the hold with regulation disabled: terminal voltages from a transient
    disdir = os.path.join(rundir, "dis")
    codes_sets = {"code1": k1, "code2": k2, "hold_temp": f"{temp:g}",
                  "saved": "( " + " ".join(f"v({n})" for n in sorted(set(nets) | set(WELL_NETS.values()))) + " )"}
    run("benches/model/hold_dis.sp", disdir, env, sets=codes_sets)
    rawfile.check_log(os.path.join(disdir, "run.log"), drift.LOG_ERRORS)
    dis_raw = os.path.join(disdir, "hold_dis.raw")
    v_dis = levels_at(dis_raw, nets, 10e-3)
    t_leak_dis = leakage.held_node_current(terminal_currents_at(dis_raw, 10e-3), dis_raw)
    fol_27, eo_27, wells_sample = trim_end(os.path.join(holddir, "trim.raw"), WELL_NETS.values())
    pd = rawfile.read(dis_raw)[-1]
    if abs(float(np.real(rawfile.vector(pd, "v(tread)"))[-1]) - temp) > 0.01:
        raise BenchError("REG_DIS hold: not at the bench temperature")
    if not float(np.real(rawfile.vector(pd, "v(regd)"))[-1]) > 0.6:
        raise BenchError("REG_DIS hold: the controller's REG_DIS is not high")

    # 4. operating points with those codes, starting from the transient's well levels
    opdir = os.path.join(rundir, "op")
    kp = lambda k: k + 1 if k < 31 else k - 1  # noqa: E731
    sets = dict(codes_sets, code1p=kp(k1), code2p=kp(k2))
    sets.update({f"h{k}": f"{wells_hold[n]:.6g}" for k, n in WELL_NETS.items()})
    sets.update({f"s{k}": f"{wells_sample[n]:.6g}" for k, n in WELL_NETS.items()})

    run("benches/model/op.sp", opdir, env, sets=sets)
    op_en = op_plot(os.path.join(opdir, "op_en.raw"))
    check_temp(op_en, temp, "hold operating point")
    v_en = voltages(op_en, nets)
    op_vs_tran = max(abs(v_en[n] - v_tran[n]) for n in nets)
    acp = rawfile.read(os.path.join(opdir, "ac_en.raw"))[-1]
    c_hold = am.node_capacitance(complex(rawfile.vector(acp, "v(xana.xcore.x)")[0]), HOLD_AC_F)
    if not 1e-12 < c_hold < 50e-12:
        raise BenchError(f"held-node capacitance {c_hold:.3g} F: out of range")

    par = {"corner": env["CORNER"], "temp_c": temp, "c_hold_f": c_hold, "junction": jpar,
           "gidl": gidl, "channel": cpar, "gate": gpar, "allot": dict(ALLOT)}
    am.check_params(par)
    am.save_params(par, os.path.join(rundir, "model_params.json"))

    # leakage and drift
    i_en, parts_en = am.held_node_current(devs, v_en, temp, par)
    i_dis, _ = am.held_node_current(devs, v_dis, temp, par)
    m_change = am.hold_drift(i_en, c_hold)
    m_change_dis = am.hold_drift(i_dis, c_hold)
    m_budget = am.hold_drift(am.hold_budget_current(i_en, par), c_hold)
    ratio = abs(m_change - t_change) / max(0.25 * t_drift, 0.3e-3)

    # residual offset after trim: follower errors at codes k and k+1, 27 C and hot
    fol, fol_plots = {"k_27": fol_27}, {}
    for tag in ("k_hot", "kp_hot"):
        p = fol_plots[tag] = op_plot(os.path.join(opdir, f"fol_{tag}.raw"))
        check_temp(p, 27.0 if tag.endswith("27") else temp, f"follower op {tag}")
        fol[tag] = (value(p, "v(xana.eo1)") - value(p, "v(xana.xcore.x)"),
                    value(p, "v(xana.eo2)") - value(p, "v(xana.y)"))
    lsdir = os.path.join(rundir, "lsdn")
    run("benches/model/lsdn.sp", lsdir, env, sets={"vdd": f"{vdd:g}"})
    rawfile.check_log(os.path.join(lsdir, "run.log"), drift.LOG_ERRORS)
    v_trip = read_back_threshold(os.path.join(lsdir, "lsdn_27.raw"))
    check_temp(op_plot(os.path.join(opdir, "op_27.raw")), 27.0, "hold operating point for the EAs' gain")
    resid, codes, steps, shifts, gains = [], [], [], [], []
    for i, k in enumerate((k1, k2)):
        dk = kp(k) - k
        # one step for the trim at 27 C and the hold: it moves by under 1 % from 27 C to 70 C
        step = am.trim_step(fol["k_hot"][i], fol["kp_hot"][i]) / dk
        if step <= 0:
            raise BenchError(f"EA{i + 1}: trim step {step:.3g} V: not positive")
        v_follow = eo_27[i]
        a0 = ea_gain(opdir, i)
        shift = am.comparator_shift(v_follow, v_trip, a0)
        k_model = am.trim_code(fol["k_27"][i], k, step, shift)
        shifts.append(shift)
        gains.append(a0)
        codes.append(k_model)
        resid.append(am.residual_after_trim(fol["k_hot"][i], step, k, k_model))
        steps.append(step)
    q_max, q_rms = am.trim_quantisation(max(steps))

    # charge injection at the sample-to-hold edge, from the hold operating point's levels
    inj = am.injection_step(injection_switches(devs, v_en, par, vdd), c_hold)

    # noise
    ns = rawfile.read(os.path.join(opdir, "noise_spec.raw"))[-1]
    f = np.real(rawfile.vector(ns, "frequency"))
    dens = np.real(rawfile.vector(ns, "onoise_spectrum"))
    band = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
    amp_noise = am.integrated_noise(f[band], dens[band])
    ktc = am.ktc_noise(temp, c_hold)

    jchk = junction_check(devdir, temp, jpar, {"nmos": 1.5, "pmos": 1.8}) if temp not in JUNCTION_TEMPS else None

    fig = {
        "drift_error_ratio": ratio,
        "model_drift_mv": abs(m_change) * 1e3,
        "transistor_drift_mv": t_drift * 1e3,
        "model_change_mv": m_change * 1e3,
        "transistor_change_mv": t_change * 1e3,
        "transistor_slope_mv_s": t_slope * 1e3,
        "model_drift_dis_mv": abs(m_change_dis) * 1e3,
        "model_drift_allot_mv": abs(m_budget) * 1e3,
        "model_leak_en_fa": i_en * 1e15,
        "model_leak_dis_fa": i_dis * 1e15,
        "model_reduction": abs(i_dis) / abs(i_en),
        "transistor_leak_dis_fa": t_leak_dis * 1e15,
        "model_leak_dis_ratio": i_dis / t_leak_dis,
        "c_hold_pf": c_hold * 1e12,
        "op_vs_hold_mv": op_vs_tran * 1e3,
        "model_residual_mv": max(abs(r) for r in resid) * 1e3,
        "model_residual1_mv": resid[0] * 1e3,
        "model_residual2_mv": resid[1] * 1e3,
        "model_trim_code1": codes[0],
        "model_trim_code2": codes[1],
        "trim_code1": k1,
        "trim_code2": k2,
        "trim_step1_mv": steps[0] * 1e3,
        "trim_step2_mv": steps[1] * 1e3,
        "read_back_threshold_v": v_trip,
        "comparator_shift1_mv": shifts[0] * 1e3,
        "comparator_shift2_mv": shifts[1] * 1e3,
        "ea_gain1_db": 20 * math.log10(gains[0]),
        "ea_gain2_db": 20 * math.log10(gains[1]),
        "trim_quant_max_mv": q_max * 1e3,
        "trim_quant_rms_mv": q_rms * 1e3,
        "model_injection_mv": inj * 1e3,
        "transistor_injection_mv": t_step * 1e3,
        "ktc_uv_rms": ktc * 1e6,
        "amp_noise_estimate_uv_rms": amp_noise * 1e6,
        "junction_fit_rms_nmos_pct": jrms["nmos"],
        "junction_fit_rms_pmos_pct": jrms["pmos"],
        "gidl_fit_rms_pct": gidl_rms,
        "held_devices": len(devs),
    }
    if jchk:
        fig["junction_check_nmos_pct"] = jchk["nmos"]
        fig["junction_check_pmos_pct"] = jchk["pmos"]
    fig["model_bench_s"] = time.time() - t_start
    for k, v in fig.items():
        if not math.isfinite(v):
            raise BenchError(f"{k} is {v}")
    # the largest terms of the enabled-mode sum, for the record (not figures)
    terms = sorted(((sum(x.values()), f"{n}.{t}") for n, c in parts_en.items() for t, x in c.items()),
                   key=lambda z: -abs(z[0]))
    with open(os.path.join(rundir, "model_terms.txt"), "w") as fh:
        for i, n in terms:
            fh.write(f"{n} {i * 1e15:.4g} fA\n")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bench.BenchError, rawfile.RawError, am.ModelError, OSError, KeyError, ValueError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
