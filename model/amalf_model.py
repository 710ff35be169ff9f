"""AMALF model: hold-node leakage and drift, residual offset after trim, charge injection, trim quantisation, noise.

One function a physical effect; the parameters come from the block runs of the model bench
(model/bench.py) at each corner and live in one JSON file (save_params, load_params). Units are SI
(V, A, F, m, s, degrees C for temperatures). Currents into the held node are positive.
"""
import json
import math

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

Q = 1.602176634e-19      # C
K_B = 1.380649e-23       # J/K
T0_C = 50.0              # reference temperature of the junction parameters
COMPONENTS = ("area", "perim", "edge")   # junction terms: per m2 of as, per m of ps, per m of w


class ModelError(Exception):
    pass


def kelvin(temp_c):
    return temp_c + 273.15


def thermal_voltage(temp_c):
    """V_T = k T / q."""
    return K_B * kelvin(temp_c) / Q


# --- junction leakage ----------------------------------------------------------------------------

def junction_field_factor(v_rev, vbi, p, vf):
    """Growth of the reverse current with bias: (1 + V/Vbi)^p exp(V/Vf); 1 in forward bias."""
    vr = np.maximum(v_rev, 0.0)
    return (1.0 + vr / vbi) ** p * np.exp(vr / vf)


def junction_density(v_rev, temp_c, js0, ea, vbi, p, vf):
    """One junction term: J = Js(T0) exp(-Ea/k (1/T - 1/T0)) g(V) (1 + V/Vbi)^p exp(V/Vf), with the
    generation-recombination law of mid-gap traps

        g(V) = (1 - exp(-V/V_T)) / (1 + exp(-V/(2 V_T)))

    which carries the sign: reverse bias (V > 0) gives a current from the n side to the p side,
    tending to 1 above a few V_T and to V/(2 V_T) near zero; forward bias the other way."""
    arrhenius = np.exp(-ea * Q / K_B * (1.0 / kelvin(temp_c) - 1.0 / kelvin(T0_C)))
    return js0 * arrhenius * generation_law(v_rev, temp_c) * junction_field_factor(v_rev, vbi, p, vf)


def generation_law(v_rev, temp_c):
    """g(V) = (1 - exp(-V/V_T)) / (1 + exp(-V/(2 V_T))), V = reverse bias."""
    x = np.asarray(v_rev, float) / thermal_voltage(temp_c)
    return -np.expm1(-x) / (1.0 + np.exp(-x / 2.0))


def junction_current(v_rev, temp_c, area, perim, width, jpar):
    """Current of one junction from its n side to its p side: I = as Ja + ps Jp + w Jw.

    v_rev = V(n side) - V(p side); jpar: one device type's parameters (see fit_junction)."""
    total = 0.0
    for comp, geo in zip(COMPONENTS, (area, perim, width)):
        c = jpar[comp]
        total = total + geo * junction_density(v_rev, temp_c, c["js0"], c["ea"], jpar["vbi"], c["p"], c["vf"])
    return total


def fit_junction(v_rev, temps_c, geoms, currents, max_nfev=400):
    """Fit one type's junction parameters to swept currents.

    v_rev (n,), temps_c (t,), geoms [(as, ps, w)] (g), currents (g, t, n): current of one junction,
    n side to p side. Fitted in the log of the current over V >= 5 mV: for each term ln Js(T0),
    Ea, p, 1/Vf, and one Vbi. Returns (parameters, rms error of the fit in per cent)."""
    v_rev, temps_c = np.asarray(v_rev, float), np.asarray(temps_c, float)
    currents = np.asarray(currents, float)
    use = v_rev >= 0.005
    if not np.all(currents[:, :, use] > 0):
        raise ModelError("junction sweep: a reverse current that is not positive")
    geo = np.asarray(geoms, float)

    def unpack(x):
        jp = {"vbi": x[0]}
        for i, comp in enumerate(COMPONENTS):
            ln_js, ea, p, u = x[1 + 4 * i: 5 + 4 * i]
            jp[comp] = {"js0": math.exp(ln_js), "ea": ea, "p": p, "vf": 1.0 / u}
        return jp

    def model(x):
        jp = unpack(x)
        out = np.empty((len(geo), len(temps_c), int(use.sum())))
        for ti, t in enumerate(temps_c):
            for gi, (a, pe, w) in enumerate(geo):
                out[gi, ti] = junction_current(v_rev[use], t, a, pe, w, jp)
        return out

    meas = currents[:, :, use]

    def resid(x):
        m = model(x)
        if not np.all(m > 0):
            return np.full(meas.size, 10.0)
        return (np.log(m) - np.log(meas)).ravel()

    # start: the whole smallest device's current split by its geometry's share
    i_ref = float(np.median(meas[0]))
    a0, p0, w0 = geo[0]
    x0 = [0.75]
    for share, g in zip((0.3, 0.6, 0.1), (a0, p0, w0)):
        x0 += [math.log(share * i_ref / g), 0.6, 1.0, 0.3]
    lo = [0.05] + [-200, 0.0, 0.0, 0.0] * 3
    hi = [2.0] + [0.0, 2.0, 6.0, 3.0] * 3
    x0 = np.clip(x0, np.array(lo) + 1e-9, np.array(hi) - 1e-9)
    r = least_squares(resid, x0, bounds=(lo, hi), max_nfev=max_nfev, x_scale="jac")
    rms_pct = 100.0 * float(np.sqrt(np.mean(np.expm1(r.fun) ** 2)))
    return unpack(r.x), rms_pct


# --- gate-induced drain leakage (hv PMOS) ---------------------------------------------------------

GIDL_V_MIN = 1.2    # V; below it the sweep's GIDL is under the junction current's resolution


def gidl_current(v_gd, v_db, temp_c, w, gpar):
    """GIDL of one PMOS edge, from the well into the p+ terminal (into a held node), voltages
    mirrored (gate and well above the terminal):

        I = A W V_db V_gd^2 exp(-B(T) / V_gd),   B(T) = B0 (1 + s (T - T0))

    zero unless both are positive. The sweep has V_db = V_gd (gate on the well), so the split between
    the two is PSP's form, not a fit; in hold with regulation the well sits on the node and V_db is
    near zero. The kit's hv NMOS has no GIDL."""
    v_gd, v_db = np.asarray(v_gd, float), np.asarray(v_db, float)
    u = np.maximum(v_gd, 1e-3)
    b = gpar["b0"] * (1.0 + gpar["s"] * (temp_c - T0_C))
    i = gpar["a"] * w * np.maximum(v_db, 0.0) * u ** 2 * np.exp(-b / u)
    return np.where(v_gd > 0, i, 0.0)


def fit_gidl(v, temps_c, currents, w, max_nfev=400):
    """Fit A, B0 and s to one edge's GIDL, swept with gate and well together at V above the terminal.

    v (n,), temps_c (t,), currents (t, n); fitted in the log over V >= GIDL_V_MIN. Returns
    (parameters, rms error in per cent)."""
    v, temps_c, currents = np.asarray(v, float), np.asarray(temps_c, float), np.asarray(currents, float)
    use = v >= GIDL_V_MIN
    meas = currents[:, use]
    if use.sum() < 3 or not np.all(meas > 0):
        raise ModelError("GIDL sweep: fewer than three points, or a current that is not positive")

    def unpack(x):
        return {"a": math.exp(x[0]), "b0": x[1], "s": x[2]}

    def resid(x):
        g = unpack(x)
        m = np.array([gidl_current(v[use], v[use], t, w, g) for t in temps_c])
        return (np.log(np.maximum(m, 1e-300)) - np.log(meas)).ravel()

    vm = float(np.median(v[use]))
    x0 = [math.log(float(np.median(meas)) / (w * vm ** 3) * math.exp(9.0 / vm)), 9.0, -0.005]
    r = least_squares(resid, x0, bounds=([-200, 0.0, -0.05], [50, 100.0, 0.05]), max_nfev=max_nfev, x_scale="jac")
    rms_pct = 100.0 * float(np.sqrt(np.mean(np.expm1(r.fun) ** 2)))
    return unpack(r.x), rms_pct


# --- channel leakage -----------------------------------------------------------------------------

def channel_current(vgb, vsb, vdb, temp_c, w, l, cpar):
    """Subthreshold channel current, drain to source, of an NMOS (a PMOS takes mirrored voltages):

        I = I0 (W/L) / (W0/L0) exp(V_GB / (n V_T)) [exp(-V_SB/V_T) - exp(-V_DB/V_T)]

    bulk-referred (EKV weak inversion), so body effect and the sign of V_DS come out of it."""
    vt = thermal_voltage(temp_c)
    scale = (w / l) / (cpar["w0"] / cpar["l0"])
    return cpar["i0"] * scale * np.exp(vgb / (cpar["n"] * vt)) * (np.exp(-vsb / vt) - np.exp(-vdb / vt))


def fit_channel(vgb, i_ds, temp_c, w0, l0, vdb=1.0, i_lo=1e-13, i_hi=1e-8):
    """I0 and n from a gate sweep at V_SB = 0, V_DB = vdb, over the points with i_lo < I < i_hi;
    the threshold V_T0 (gate-to-bulk) is where I reaches 100 nA W/L (constant-current criterion)."""
    vgb, i_ds = np.asarray(vgb, float), np.abs(np.asarray(i_ds, float))
    sel = (i_ds > i_lo) & (i_ds < i_hi)
    if sel.sum() < 3:
        raise ModelError("channel sweep: fewer than three points in the subthreshold range")
    slope, icpt = np.polyfit(vgb[sel], np.log(i_ds[sel]), 1)
    vt = thermal_voltage(temp_c)
    n = 1.0 / (slope * vt)
    i0 = math.exp(icpt) / (1.0 - math.exp(-vdb / vt))
    i_th = 100e-9 * w0 / l0
    above = np.nonzero(i_ds >= i_th)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("channel sweep: the threshold current is not crossed")
    j = above[0]
    vth = float(np.interp(math.log(i_th), np.log(i_ds[j - 1:j + 1]), vgb[j - 1:j + 1]))
    return {"i0": i0, "n": n, "w0": w0, "l0": l0, "vth": vth, "temp_c": temp_c}


# --- the held node -------------------------------------------------------------------------------

def device_currents_into(dev, v, temp_c, par):
    """Currents into the held node from one device's terminals on it: junction, GIDL and channel.

    dev: {"type": "n"|"p", "d", "g", "s", "b" (net names), "w", "l", "as", "ad", "ps", "pd",
    "held": [terminals on the held node]}; v: net -> voltage. The gate terminal carries no current in
    the kit's model (its leakage is the labelled allotment in hold_budget_current)."""
    nmos = dev["type"] == "n"
    jpar = par["junction"]["nmos" if nmos else "pmos"]
    cpar = par["channel"]["nmos" if nmos else "pmos"]
    vd, vg, vs, vb = (v[dev[t]] for t in "dgsb")
    sgn = 1.0 if nmos else -1.0
    i_ds = sgn * channel_current(sgn * (vg - vb), sgn * (vs - vb), sgn * (vd - vb), temp_c, dev["w"], dev["l"], cpar)
    out = {}
    for term in dev["held"]:
        if term not in ("d", "s"):
            continue
        area, perim = (dev["ad"], dev["pd"]) if term == "d" else (dev["as"], dev["ps"])
        vn = v[dev[term]]
        if nmos:   # n+ on the node, p bulk: reverse bias V(node) - V(bulk), current leaves the node
            i_j = -junction_current(vn - vb, temp_c, area, perim, dev["w"], jpar)
        else:      # p+ on the node, n-well: reverse bias V(well) - V(node), current enters the node
            i_j = junction_current(vb - vn, temp_c, area, perim, dev["w"], jpar)
        i_g = 0.0 if nmos else gidl_current(vg - vn, vb - vn, temp_c, dev["w"], par["gidl"])
        # a channel between two held terminals (S3, on in hold) only moves charge inside the node
        inside = {"d", "s"} <= set(dev["held"])
        i_ch = 0.0 if inside else (-i_ds if term == "d" else i_ds)
        out[term] = {"junction": float(i_j), "gidl": float(i_g), "channel": float(i_ch)}
    return out


def held_node_current(devices, v, temp_c, par):
    """Net current into the held node (X and Y): every junction, GIDL and channel term on it, with its
    sign. Returns (net, {device name: {terminal: {junction, gidl, channel}}})."""
    parts, net = {}, 0.0
    for dev in devices:
        c = device_currents_into(dev, v, temp_c, par)
        parts[dev["name"]] = c
        net += sum(sum(x.values()) for x in c.values())
    return net, parts


def hold_budget_current(i_net, par):
    """The net current with the labelled allotments for what the kit does not model (gate leakage of
    the EA and buffer inputs, the MIM dielectric), each taken with the sign that adds to |i_net|."""
    extra = par["allot"]["gate_a"] + par["allot"]["mim_a"]
    return i_net + math.copysign(extra, i_net if i_net else 1.0)


def hold_drift(i_net, c_hold, t_start=10e-3, t_stop=1.0):
    """Change of the held voltage from t_start to t_stop of hold: I (t_stop - t_start) / C."""
    return i_net * (t_stop - t_start) / c_hold


def node_capacitance(z, f):
    """Capacitance of a node from its impedance Z at f (an AC current of 1 A): Im(1/Z) / (2 pi f)."""
    return float(np.imag(1.0 / z) / (2 * math.pi * f))


# --- residual offset after trim ------------------------------------------------------------------

def trim_step(e_k, e_k1):
    """DAC step at the follower: error at code k+1 less error at code k."""
    return e_k1 - e_k


def comparator_shift(v_follow, v_trip, a0):
    """Comparator-to-follower shift, input-referred: the comparator decides with its output at the
    read-back threshold, the follower works with it at the held level: (v_follow - v_trip) / A0,
    A0 the EA's gain (the bench takes it at the held level)."""
    return (v_follow - v_trip) / a0


def threshold(v_in, v_out, level):
    """Input at which a rising input first takes the output through level (one crossing only):
    the read-back threshold of the level shifter, level = VDDD/2."""
    v_in, v_out = np.asarray(v_in, float), np.asarray(v_out, float)
    up = np.nonzero((v_out[:-1] < level) & (v_out[1:] >= level))[0]
    if up.size != 1 or v_out[0] >= level:
        raise ModelError("threshold: the output does not cross the level once, from below")
    j = up[0]
    return float(np.interp(level, v_out[j:j + 2], v_in[j:j + 2]))


def trim_code(e_k, k, step, shift=0.0, n_codes=32):
    """The code the SAR keeps: nearest to zero follower error (the half-step shift under CAL),
    moved by the comparator-to-follower shift; clipped to the DAC's range."""
    return int(np.clip(k - np.round((e_k + shift) / step), 0, n_codes - 1))


def residual_after_trim(e_k_hot, step_hot, k, k_trim):
    """Follower error at the trimmed code and the hold temperature: e(k) + (k_trim - k) step(T);
    the step's drift from 27 C to T is in step_hot."""
    return e_k_hot + (k_trim - k) * step_hot


def trim_quantisation(step):
    """Quantisation of the trim: (largest, rms) error of a uniform offset, step/2 and step/sqrt(12)."""
    return abs(step) / 2.0, abs(step) / math.sqrt(12.0)


# --- charge injection and clock feed-through at the sample-to-hold edge -------------------------

def channel_charge(w, l, cox, v_ov):
    """Channel charge of an on switch: W L Cox (|V_GS| - |V_th|), zero below threshold."""
    return w * l * cox * max(v_ov, 0.0)


def injection_step(switches, c_hold):
    """Step of the held voltage at the sample-to-hold edge: sum over switches of
    (fraction x channel charge x sign + overlap x gate swing) / C_hold.

    switches: [{"q": channel charge, "sign": +1 gate rising, -1 falling, "frac": share of the
    channel charge that lands on the held node, "c_ov": overlap on the held node, "dv_gate": gate
    swing (signed)}]."""
    dq = sum(s["sign"] * s["frac"] * s["q"] + s["c_ov"] * s["dv_gate"] for s in switches)
    return dq / c_hold


# --- noise ---------------------------------------------------------------------------------------

def ktc_noise(temp_c, c):
    """Sampled thermal noise on a capacitor: sqrt(k T / C), V rms."""
    return math.sqrt(K_B * kelvin(temp_c) / c)


def integrated_noise(f, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequency points: sqrt(integral of S df)."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("noise: frequencies must rise, two points at least")
    return float(math.sqrt(trapezoid(density ** 2, f)))


# --- parameter file ------------------------------------------------------------------------------

REQUIRED = {
    "corner": str, "temp_c": float, "c_hold_f": float,
    "junction": dict, "gidl": dict, "channel": dict, "gate": dict, "allot": dict,
}


def _check_number(x, where, positive=False):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ModelError(f"parameter {where}: {x!r} is not a finite number")
    if positive and x <= 0:
        raise ModelError(f"parameter {where}: {x!r} is not positive")


def check_params(par):
    """Raise ModelError unless par holds every parameter, each a finite number (positive where a
    negative one means nothing)."""
    if not isinstance(par, dict):
        raise ModelError("parameters: not a mapping")
    for key, kind in REQUIRED.items():
        if key not in par:
            raise ModelError(f"parameters: no {key}")
        if kind is float:
            _check_number(par[key], key)
        elif not isinstance(par[key], kind):
            raise ModelError(f"parameter {key}: not a {kind.__name__}")
    _check_number(par["c_hold_f"], "c_hold_f", positive=True)
    for typ in ("nmos", "pmos"):
        j = par["junction"].get(typ)
        if not isinstance(j, dict):
            raise ModelError(f"parameters: no junction.{typ}")
        _check_number(j.get("vbi"), f"junction.{typ}.vbi", positive=True)
        for comp in COMPONENTS:
            c = j.get(comp)
            if not isinstance(c, dict):
                raise ModelError(f"parameters: no junction.{typ}.{comp}")
            for k in ("js0", "vf"):
                _check_number(c.get(k), f"junction.{typ}.{comp}.{k}", positive=True)
            for k in ("ea", "p"):
                _check_number(c.get(k), f"junction.{typ}.{comp}.{k}")
        ch = par["channel"].get(typ)
        if not isinstance(ch, dict):
            raise ModelError(f"parameters: no channel.{typ}")
        for k in ("i0", "n", "w0", "l0"):
            _check_number(ch.get(k), f"channel.{typ}.{k}", positive=True)
        _check_number(ch.get("vth"), f"channel.{typ}.vth")
        g = par["gate"].get(typ)
        if not isinstance(g, dict):
            raise ModelError(f"parameters: no gate.{typ}")
        for k in ("cox", "cov"):
            _check_number(g.get(k), f"gate.{typ}.{k}", positive=True)
    for k in ("a", "b0", "s"):
        _check_number(par["gidl"].get(k), f"gidl.{k}", positive=k != "s")
    for k in ("gate_a", "mim_a"):
        _check_number(par["allot"].get(k), f"allot.{k}")
    return par


def save_params(par, path):
    check_params(par)
    with open(path, "w") as f:
        json.dump(par, f, indent=1, sort_keys=True)


def load_params(path):
    """Read and check a parameter file; a garbled or incomplete one is a ModelError."""
    try:
        with open(path) as f:
            par = json.load(f)
    except json.JSONDecodeError as e:
        raise ModelError(f"{path}: not a parameter file ({e})") from e
    return check_params(par)
