"""Tests of the project's layout rules script (layout/rules.py) on small GDS cases built on the fly,
and of the drawn core against it."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAKE_CASES = os.path.join(ROOT, "tests", "cases", "make_rule_cases.py")
RULES = os.path.join(ROOT, "layout", "rules.py")


def klayout_python():
    """This interpreter if it has the klayout module, else $PYTHON_EXE; neither is a failure."""
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        exe = os.environ.get("PYTHON_EXE")
        if not exe:
            pytest.fail("no python with the klayout module: set PYTHON_EXE")
        return exe


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("rule_cases")
    r = subprocess.run([klayout_python(), MAKE_CASES, str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


def run(gds):
    r = subprocess.run([klayout_python(), RULES, str(gds)], capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        k, sep, v = line.partition(" = ")
        if sep:
            figs[k.strip()] = int(v)
    assert "rules_violations" in figs, r.stdout + r.stderr
    return r.returncode, figs


PASS = ["lu_pass", "lu_pass_in_nwell", "m1e_pass", "m1e_pass_narrow", "m1e_pass_short_run",
        "mne_pass", "mne_pass_narrow", "mnf_pass", "mnf_pass_short_run", "tm2_pass", "tm2_pass_short_run"]
FAIL = {"lu_fail": "LU_b", "lu_fail_diagonal": "LU_b", "lu_fail_untied": "LU_b", "m1e_fail": "M1_e",
        "mne_fail": "M3_e", "mnf_fail": "M2_f", "m1f_fail": "M1_f", "tm2_fail": "TM2_bR"}


@pytest.mark.parametrize("name", PASS)
def test_passes(cases, name):
    rc, figs = run(cases / (name + ".gds"))
    assert rc == 0 and figs["rules_violations"] == 0, figs


@pytest.mark.parametrize("name", sorted(FAIL))
def test_fails(cases, name):
    rc, figs = run(cases / (name + ".gds"))
    assert rc == 1
    assert figs[FAIL[name] + "_violations"] >= 1, figs
    assert figs["rules_violations"] == figs[FAIL[name] + "_violations"], figs


def test_core_passes():
    """The drawn core, built by make layout (KLayout and the kit's PCells)."""
    r = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    rc, figs = run(os.path.join(ROOT, "build", "gds", "amalf_core.gds"))
    assert rc == 0 and figs["rules_violations"] == 0, figs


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
