"""Tests of the project's layout rules script (layout/rules.py) on small GDS cases built on the fly,
and of the drawn core against it."""
import json
import os
import re
import subprocess
import sys

import pytest
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_python import klayout_python  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAKE_CASES = os.path.join(ROOT, "tests", "cases", "make_rule_cases.py")
RULES = os.path.join(ROOT, "layout", "rules.py")




@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("rule_cases")
    r = subprocess.run([klayout_python(), MAKE_CASES, str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


def run(gds, rules):
    args = [klayout_python(), RULES, str(gds)] + [a for r in rules for a in ("--rule", r)]
    r = subprocess.run(args, capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        k, sep, v = line.partition(" = ")
        if sep:
            figs[k.strip()] = int(v)
    assert "rules_violations" in figs, r.stdout + r.stderr
    return r.returncode, figs, r.stdout


LU, M1, M2, M3, TM2 = ["LU.b"], ["M1.e", "M1.f"], ["M2.e", "M2.f"], ["M3.e", "M3.f"], ["TM2.bR"]

# case: the rules run on it, the rule it breaks (None if it passes)
CASES = {
    "lu_pass": (LU, None), "lu_pass_in_nwell": (LU, None), "lu_fail": (LU, "LU_b"),
    "lu_fail_diagonal": (LU, "LU_b"), "lu_fail_untied": (LU, "LU_b"),
    "m1e_pass": (M1, None), "m1e_fail": (M1, "M1_e"), "m1e_pass_narrow": (M1, None),
    "m1e_pass_short_run": (M1, None), "m1e_pass_run_1u0": (M1, None), "m1e_fail_run_1u2": (M1, "M1_e"),
    "m1e_pass_width_0u30": (M1, None), "m1e_fail_width_0u31": (M1, "M1_e"),
    "m1e_fail_wide_end": (M1, "M1_e"), "m1e_pass_wide_middle": (M1, None), "m1e_pass_wide_end_apart": (M1, None),
    "mne_pass": (M3, None), "mne_fail": (M3, "M3_e"), "mne_pass_narrow": (M3, None),
    "mne_fail_width_0u40": (M3, "M3_e"),
    "mnf_pass": (M2, None), "mnf_fail": (M2, "M2_f"), "mnf_pass_short_run": (M2, None),
    "mnf_pass_run_10u0": (M2, None), "mnf_fail_run_10u5": (M2, "M2_f"), "mnf_pass_width_8u": (M2, None),
    "m1f_fail": (M1, "M1_f"), "m1f_pass_width_8u": (M1, None),
    "tm2_pass": (TM2, None), "tm2_fail": (TM2, "TM2_bR"), "tm2_pass_short_run": (TM2, None),
    "tm2_pass_width_3u": (TM2, None), "tm2_pass_in_ind": (TM2, None),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(cases, name):
    rules, broken = CASES[name]
    rc, figs, out = run(cases / (name + ".gds"), rules)
    for rule in rules:
        assert rule.replace(".", "_") + "_violations" in figs, out
    if broken is None:
        assert rc == 0 and figs["rules_violations"] == 0, out
    else:
        assert rc == 1 and figs[broken + "_violations"] >= 1, out
        assert figs["rules_violations"] == figs[broken + "_violations"], out


def test_wide_end_is_placed_on_its_wide_part(cases):
    """The off-centre case: the marker sits over the 2 um wide part at x = 0..2 um, give or take
    the Euclidean reach at its end (0.092 um at 0.20 um)."""
    rc, figs, out = run(cases / "m1e_fail_wide_end.gds", M1)
    places = [line for line in out.splitlines() if line.strip().startswith("M1.e at ")]
    assert rc == 1 and len(places) == 1, out
    x1, y1, x2, y2 = (float(v) for v in re.findall(r"-?[\d.]+", places[0].split(" at ")[1]))
    assert x1 >= -0.1 and x2 <= 2.1 and abs(y1 - 0.2) < 1e-6 and abs(y2 - 0.4) < 1e-6, out


@pytest.mark.parametrize("name, rules, message", [
    ("empty", [], "contains no cell"),
    ("blank", [], "has no Activ"),
    ("metal2_only", M1, "has no Metal1"),
    ("metal2_only", [], "has no Activ"),
])
def test_refuses(cases, name, rules, message):
    args = [klayout_python(), RULES, str(cases / (name + ".gds"))] + [a for r in rules for a in ("--rule", r)]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode != 0 and message in r.stderr, r.stdout + r.stderr
    assert "rules_violations" not in r.stdout, r.stdout


def test_refuses_a_missing_file(tmp_path):
    r = subprocess.run([klayout_python(), RULES, str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert r.returncode != 0 and "cannot read" in r.stderr, r.stdout + r.stderr


def test_values_are_the_kits():
    """The script's wide-metal values against the kit deck's own table."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    table = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                         "sg13g2_tech_default.json")
    kit = json.load(open(table))["drc_rules"]
    r = subprocess.run([klayout_python(), "-c", "import json, sys; sys.path.insert(0, sys.argv[1]); import rules; "
                        "print(json.dumps([rules.SPACING, rules.LU_B]))", os.path.join(ROOT, "layout")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    spacing, lu_b = json.loads(r.stdout)
    assert lu_b == kit["LU_b"]
    assert len(spacing) == 11
    for rule, layer, wide, space, run_, keep_out in spacing:
        key = {"M1": "M1", "TM2": "TM2"}.get(rule.split(".")[0], "Mn") + "_" + rule.split(".")[1]
        assert (space, wide, run_) == (kit[key], kit[key + "_w"], kit[key + "_cr"]), rule


def test_core_passes():
    """The drawn core, built by make layout (KLayout and the kit's PCells), through make layout-rules."""
    env = dict(os.environ, PYTHON_EXE=klayout_python())
    r = subprocess.run(["make", "-s", "layout-rules"], cwd=ROOT, env=env, capture_output=True, text=True)
    figs = {k.strip(): int(v) for k, sep, v in (line.partition(" = ") for line in r.stdout.splitlines()) if sep}
    assert r.returncode == 0 and figs.get("rules_violations") == 0, r.stdout + r.stderr


def test_core_pairs_in_common_centroid():
    """Both EAs' input pairs, traced on the GDS from their gates to their labelled nets."""
    r = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run([klayout_python(), os.path.join(ROOT, "layout", "centroid.py"),
                        os.path.join(ROOT, "build", "gds", "amalf_core.gds")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)
    assert float(figs["ea1_pair_centroid_um"]) < 0.01 and float(figs["ea2_pair_centroid_um"]) < 0.01
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import spice
    ea = {e.name: e for e in spice.read(os.path.join(ROOT, "cells", "amalf_ea.spice"))["amalf_ea"].elements}
    area = sum(spice.value(ea[n].params["w"]) * spice.value(ea[n].params["l"]) * 1e12 for n in ("xm1", "xm2"))
    assert abs(float(figs["ea1_pair_gate_um2"]) - area) < 0.01


def test_lvs_netlist_is_current(tmp_path):
    """The committed LVS source equals what its generator writes from cells/ now."""
    out = tmp_path / "lvs.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "lvs_netlist.py"), str(out)], check=True)
    assert out.read_text() == open(os.path.join(ROOT, "layout", "amalf_core_lvs.spice")).read()


COUPLING = os.path.join(ROOT, "layout", "coupling.py")


def coupling(path):
    r = subprocess.run([sys.executable, COUPLING, str(path)], capture_output=True, text=True)
    figs = {k.strip(): float(v) for k, _, v in (l.partition(" = ") for l in r.stdout.splitlines()) if _}
    return r.returncode, figs, r.stdout


@pytest.mark.parametrize("name, rc, worst", [("coupling_ok", 0, 2.9), ("coupling_bad", 1, 4.0)])
def test_coupling_cases(name, rc, worst):
    got, figs, out = coupling(os.path.join(ROOT, "tests", "cases", name + ".spice"))
    assert got == rc, out
    assert abs(figs["worst_aF"] - worst) < 1e-6, out


def test_coupling_refuses_a_netlist_without_the_nets():
    got, figs, out = coupling(os.path.join(ROOT, "tests", "cases", "coupling_nonet.spice"))
    assert got == 1 and "worst_aF" not in figs, out


def test_core_ea_outputs_apart_from_held_nodes():
    """The drawn core, extracted by signoff (Magic's coupling capacitors): EO1, EO2 to X, Y at most
    3 aF each (a coupling from an EA's output to its + input bypasses the loop bench's break)."""
    r = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["signoff", "extract", "signoff/amalf_core.toml", "amalf_core"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    got, figs, out = coupling(os.path.join(ROOT, "build", "extracted", "amalf_core.spice"))
    assert got == 0 and figs["worst_aF"] <= 3.0, out
