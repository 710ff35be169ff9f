"""Tests of the AMALF model (model/amalf_model.py): each function against a case with a known answer."""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import amalf_model as am  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
COMP = {"js0": 1e-6, "ea": 0.6, "p": 0.5, "vf": 5.0}
JPAR = {"vbi": 0.7, "area": dict(COMP), "perim": dict(COMP, js0=1e-12), "edge": dict(COMP, js0=1e-12)}
CPAR = {"i0": 1e-12, "n": 1.5, "w0": 0.3e-6, "l0": 0.4e-6, "vth": 0.55, "temp_c": 70.0}


def params():
    with open(os.path.join(CASES, "model_params_ok.json")) as f:
        return json.load(f)


# --- junction ---

def test_junction_area_doubles_current():
    i1 = am.junction_current(1.5, 70, 1e-12, 0.0, 0.0, JPAR)
    i2 = am.junction_current(1.5, 70, 2e-12, 0.0, 0.0, JPAR)
    assert i2 == pytest.approx(2 * i1, rel=1e-12)


def test_junction_perimeter_adds_linearly():
    ia = am.junction_current(1.5, 70, 1e-12, 0.0, 0.0, JPAR)
    ip = am.junction_current(1.5, 70, 0.0, 2e-6, 0.0, JPAR)
    both = am.junction_current(1.5, 70, 1e-12, 2e-6, 0.0, JPAR)
    assert both == pytest.approx(ia + ip, rel=1e-12)


def test_junction_sign_flips_with_bias_and_zero_at_zero():
    assert am.junction_current(0.0, 70, 1e-12, 1e-6, 0.3e-6, JPAR) == 0.0
    small = 1e-4
    fwd = am.junction_current(-small, 70, 1e-12, 1e-6, 0.3e-6, JPAR)
    rev = am.junction_current(small, 70, 1e-12, 1e-6, 0.3e-6, JPAR)
    assert rev > 0 > fwd
    assert fwd == pytest.approx(-rev, rel=1e-2)   # linear near zero


def test_generation_law_limits():
    vt = am.thermal_voltage(27)
    assert am.generation_law(20 * vt, 27) == pytest.approx(1.0, rel=1e-4)
    assert am.generation_law(1e-3 * vt, 27) == pytest.approx(0.5e-3, rel=1e-3)


def test_junction_arrhenius():
    """One activation energy: the ratio between two temperatures is exp(-Ea/k (1/T2 - 1/T1))
    times the ratio of the (nearly saturated) generation law."""
    t1, t2 = 27.0, 70.0
    r = am.junction_current(2.0, t2, 1e-12, 0, 0, JPAR) / am.junction_current(2.0, t1, 1e-12, 0, 0, JPAR)
    want = math.exp(-0.6 * am.Q / am.K_B * (1 / am.kelvin(t2) - 1 / am.kelvin(t1)))
    want *= am.generation_law(2.0, t2) / am.generation_law(2.0, t1)
    assert r == pytest.approx(want, rel=1e-9)


def test_fit_junction_recovers_parameters():
    """Synthetic sweeps made by the law itself: the fit gives the currents back within 1 %."""
    true = {"vbi": 0.6, "area": {"js0": 3e-5, "ea": 0.8, "p": 0.4, "vf": 8.0},
            "perim": {"js0": 2e-11, "ea": 0.4, "p": 0.6, "vf": 2.0},
            "edge": {"js0": 5e-11, "ea": 0.3, "p": 0.4, "vf": 10.0}}
    v = np.linspace(0, 3.6, 73)
    temps = [27.0, 50.0, 85.0]
    geoms = [(0.1e-12, 1.3e-6, 0.3e-6), (1e-12, 1.3e-6, 0.3e-6), (0.1e-12, 13e-6, 0.3e-6), (1e-12, 6.7e-6, 3e-6)]
    cur = np.array([[am.junction_current(v, t, *g, true) for t in temps] for g in geoms])
    fit, rms = am.fit_junction(v, temps, geoms, cur)
    assert rms < 1.0
    for g in geoms:
        assert am.junction_current(1.5, 70, *g, fit) == pytest.approx(am.junction_current(1.5, 70, *g, true), rel=0.02)


def test_fit_junction_refuses_negative_reverse_current():
    v = np.linspace(0, 2, 21)
    cur = -np.ones((4, 3, v.size)) * 1e-15
    with pytest.raises(am.ModelError):
        am.fit_junction(v, [27, 50, 85], [(1e-12, 1e-6, 1e-6)] * 4, cur)


# --- channel ---

def test_channel_sign_of_vds_flips_current():
    fwd = am.channel_current(0.2, 0.0, 0.1, 70, 0.3e-6, 0.4e-6, CPAR)
    rev = am.channel_current(0.2, 0.1, 0.0, 70, 0.3e-6, 0.4e-6, CPAR)
    assert fwd > 0 and rev == pytest.approx(-fwd, rel=1e-12)
    assert am.channel_current(0.2, 0.05, 0.05, 70, 0.3e-6, 0.4e-6, CPAR) == 0.0


def test_channel_width_and_slope():
    i1 = am.channel_current(0.2, 0.0, 1.0, 70, 0.3e-6, 0.4e-6, CPAR)
    assert am.channel_current(0.2, 0.0, 1.0, 70, 0.6e-6, 0.4e-6, CPAR) == pytest.approx(2 * i1)
    # one decade for n V_T ln 10 of gate voltage
    dv = CPAR["n"] * am.thermal_voltage(70) * math.log(10)
    assert am.channel_current(0.2 + dv, 0.0, 1.0, 70, 0.3e-6, 0.4e-6, CPAR) == pytest.approx(10 * i1)


def test_fit_channel_recovers_slope():
    vg = np.linspace(-0.5, 2.0, 251)
    i = am.channel_current(vg, 0.0, 1.0, 70, 0.3e-6, 0.45e-6, dict(CPAR, w0=0.3e-6, l0=0.45e-6))
    fit = am.fit_channel(vg, i, 70, 0.3e-6, 0.45e-6, i_hi=1e-6)
    assert fit["n"] == pytest.approx(1.5, rel=1e-6)
    assert fit["i0"] == pytest.approx(1e-12, rel=1e-6)


# --- held node ---

def held_dev(typ, held=("s",)):
    return {"name": "m", "type": typ, "d": "a", "g": "g", "s": "x", "b": "w", "held": list(held),
            "w": 0.3e-6, "l": 0.4e-6, "as": 0.1e-12, "ad": 0.1e-12, "ps": 1.3e-6, "pd": 1.3e-6}


def test_pmos_in_well_above_node_puts_current_in():
    par = params()
    v = {"a": 1.5, "g": 3.3, "x": 1.5, "w": 3.3}
    i, _ = am.held_node_current([held_dev("p")], v, 70, par)
    assert i > 0
    v["w"] = 1.5 - 1e-3       # well below the node: forward, current out
    i2, _ = am.held_node_current([held_dev("p")], v, 70, par)
    assert i2 < 0


def test_nmos_on_substrate_takes_current_out():
    par = params()
    dev = dict(held_dev("n"), b="0")
    i, _ = am.held_node_current([dev], {"a": 1.5, "g": 0.0, "x": 1.5, "0": 0.0}, 70, par)
    assert i < 0


def test_channel_inside_the_node_cancels():
    par = params()
    dev = dict(held_dev("n", held=("d", "s")), d="y", b="0")
    v = {"y": 1.5, "g": 3.3, "x": 1.5 - 1e-6, "0": 0.0}
    _, parts = am.held_node_current([dev], v, 70, par)
    assert parts["m"]["d"]["channel"] == 0.0 and parts["m"]["s"]["channel"] == 0.0


def test_drift_is_current_times_time_over_c():
    assert am.hold_drift(-3e-15, 5e-12) == pytest.approx(-3e-15 * 0.99 / 5e-12)


def test_allotments_add_to_the_magnitude():
    par = params()
    assert am.hold_budget_current(-3e-15, par) == pytest.approx(-5e-15)
    assert am.hold_budget_current(3e-15, par) == pytest.approx(5e-15)


def test_node_capacitance_from_impedance():
    c, f = 5e-12, 10.0
    z = 1.0 / (1e-6 + 2j * math.pi * f * c)   # with a conductance beside it
    assert am.node_capacitance(z, f) == pytest.approx(c, rel=1e-9)


# --- trim, injection, noise ---

def test_trim_code_nearest_and_clipped():
    assert am.trim_code(-0.4e-3, 15, 0.5e-3) == 16
    assert am.trim_code(0.2e-3, 15, 0.5e-3) == 15
    assert am.trim_code(-20e-3, 15, 0.5e-3) == 31
    assert am.trim_code(20e-3, 15, 0.5e-3) == 0


def test_residual_after_trim():
    assert am.residual_after_trim(-0.4e-3, 0.5e-3, 15, 16) == pytest.approx(0.1e-3)


def test_quantisation():
    mx, rms = am.trim_quantisation(0.5e-3)
    assert mx == pytest.approx(0.25e-3) and rms == pytest.approx(0.5e-3 / math.sqrt(12))


def test_comparator_shift():
    assert am.comparator_shift(1.5, 0.6, 1e5) == pytest.approx(9e-6)


def test_trim_code_takes_the_comparator_shift():
    # the comparator zeros e + shift: at this boundary a positive shift keeps the lower code
    assert am.trim_code(-0.26e-3, 15, 0.5e-3) == 16
    assert am.trim_code(-0.26e-3, 15, 0.5e-3, 0.02e-3) == 15
    assert am.trim_code(-0.24e-3, 15, 0.5e-3, -0.02e-3) == 16


def test_threshold_of_a_step():
    v = np.linspace(0, 3.3, 331)
    out = np.where(v < 0.625, 0.0, 1.2)
    assert am.threshold(v, out, 0.6) == pytest.approx(0.625, abs=0.01)
    with pytest.raises(am.ModelError):
        am.threshold(v, 1.2 - out, 0.6)          # falling: never crosses from below
    with pytest.raises(am.ModelError):
        am.threshold(v, np.where((v > 0.6) & (v < 1.0) | (v > 2.0), 1.2, 0.0), 0.6)   # rises twice


def test_injection_step_signs():
    sw = [{"q": 1e-15, "sign": +1, "frac": 0.5, "c_ov": 0.0, "dv_gate": 0.0}]
    assert am.injection_step(sw, 5e-12) == pytest.approx(0.1e-3)
    sw = [{"q": 0.0, "sign": -1, "frac": 1.0, "c_ov": 1e-16, "dv_gate": -3.3}]
    assert am.injection_step(sw, 5e-12) == pytest.approx(-3.3e-16 / 5e-12)
    assert am.channel_charge(1e-6, 1e-6, 4e-3, -0.2) == 0.0


def test_ktc():
    assert am.ktc_noise(27, 5e-12) == pytest.approx(28.8e-6, rel=0.01)


def test_integrated_noise_white():
    f = np.linspace(1, 101, 11)
    assert am.integrated_noise(f, np.full(f.size, 1e-6)) == pytest.approx(1e-5)
    with pytest.raises(am.ModelError):
        am.integrated_noise(f[::-1], np.ones(f.size))


# --- parameter files ---

def test_parameter_file_reads():
    p = am.load_params(os.path.join(CASES, "model_params_ok.json"))
    assert p["c_hold_f"] > 0


@pytest.mark.parametrize("name", ["model_params_garbled.json", "model_params_nan.json", "model_params_missing.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(am.ModelError):
        am.load_params(os.path.join(CASES, name))


def test_save_refuses_bad_parameters(tmp_path):
    par = params()
    par["junction"]["nmos"]["area"]["js0"] = -1.0
    with pytest.raises(am.ModelError):
        am.save_params(par, tmp_path / "p.json")


# --- the bench's netlist reading ---

def test_spice_numbers():
    from model import bench as mb
    assert mb.spice_number("0.102p") == pytest.approx(0.102e-12)
    assert mb.spice_number("1.28u") == pytest.approx(1.28e-6)
    assert mb.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(mb.BenchError):
        mb.spice_number("abc")


# --- the bench's netlist walk and the hold deck's first-hold cut ---

CORE_PORTS = open(os.path.join(ROOT, "cells", "amalf_core.spice")).read().split(".subckt amalf_core")[1]
CORE_PORTS = " ".join(CORE_PORTS.split("\n.ends")[0].replace("\n+", " ").split("\n")[0].split())
CORE = """X0 x VIN cap_cmim l=57.74u w=57.74u
X1 a P1B x w1 sg13_hv_pmos ad=0.2p pd=2u as=0.102p ps=1.28u w=0.3u l=0.4u
X2 Y P3 x VSS sg13_hv_nmos w=0.3u l=0.45u
X3 tn1 x xea1_tail xea1_tail sg13_hv_pmos w=10u l=2u
X4 EO1 IB1 VDD VDD sg13_hv_pmos w=2u l=4u"""


def core_netlist(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(f".subckt amalf_core {CORE_PORTS}\n{CORE}\n.ends\n"
                 ".subckt amalf_buf VDD VSS INP OUT IB\nxm1 t1 INP s1 s1 sg13_hv_pmos w=160u l=10u ng=16\n.ends\n")
    return str(p)


def test_held_devices_from_netlist(tmp_path):
    from model import bench as mb
    devs = {d["name"]: d for d in mb.held_devices(core_netlist(tmp_path), os.path.join(ROOT, "benches", "inc", "ana_op.sp"))}
    assert set(devs) == {"xana.xcore.x1", "xana.xcore.x2", "xana.xcore.x3", "xana.xbuf.xm1"}
    s1 = devs["xana.xcore.x1"]
    assert s1["type"] == "p" and s1["held"] == ["s"] and s1["b"] == "xana.xcore.w1"
    assert s1["as"] == pytest.approx(0.102e-12) and s1["ad"] == pytest.approx(0.2e-12)
    s3 = devs["xana.xcore.x2"]      # no geometry given: the kit's own, 0.3u x 0.34u
    assert s3["held"] == ["d", "s"] and s3["b"] == "0"
    assert s3["as"] == pytest.approx(0.102e-12) and s3["ps"] == pytest.approx(1.28e-6)
    assert devs["xana.xbuf.xm1"]["held"] == ["g"] and devs["xana.xbuf.xm1"]["w"] == pytest.approx(160e-6)


def test_first_hold_without_marker_fails(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import bench
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.control\nop\n.endc\n.end\n")
    (tmp_path / "run").mkdir()
    with pytest.raises(bench.BenchError, match="first hold ends"):
        bench.run_deck(str(deck), core_netlist(tmp_path), str(tmp_path / "h.sp"), str(tmp_path / "run"), first_hold=True)


def run_copy(tmp_path, deck_text, writes=None):
    """The run copy that benches/bench.py writes for a deck with --first-hold (ngspice, with no
    models here, may fail: the run copy is what is tested)."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import bench
    deck = tmp_path / "d.sp"
    deck.write_text(deck_text)
    (tmp_path / "h.sp").write_text("* empty header\n")
    run = tmp_path / "run"
    run.mkdir()
    try:
        bench.run_deck(str(deck), core_netlist(tmp_path), str(tmp_path / "h.sp"), str(run), True, None, writes)
    except Exception:
        pass
    return (run / "run.sp").read_text()


def test_first_hold_cuts_the_reruns(tmp_path):
    text = run_copy(tmp_path, "* title\n.control\necho first\n* first hold ends (cut)\necho second\n.endc\n.end\n")
    assert "echo first" in text and "echo second" not in text and text.count(".endc") == 2


def test_levels_at_reads_a_transient_after_the_hold_starts():
    from model import bench as mb
    v = mb.levels_at(os.path.join(CASES, "ramp_up.raw"), ["out", "0"], 0.02)
    assert v["out"] == pytest.approx(1.5 + 2.5e-3 * 0.02, abs=1e-9) and v["0"] == 0.0
    with pytest.raises(mb.BenchError):
        mb.levels_at(os.path.join(CASES, "ramp_up.raw"), ["out"], 100.0)


def test_first_hold_adds_vectors_to_the_hold_write(tmp_path):
    text = run_copy(tmp_path, "* title\n.control\nwrite hold.raw v(smp) v(out)\n* first hold ends\necho x\n.endc\n.end\n",
                    {"hold.raw": ["v(a)", "v(b)"]})
    assert "write hold.raw v(smp) v(out) v(a) v(b)\n" in text
