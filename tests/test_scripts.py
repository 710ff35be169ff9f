"""Tests of the bench scripts that read ngspice raw files: drift, leakage and phase margin."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import drift  # noqa: E402
import leakage  # noqa: E402
import pm  # noqa: E402
import rawfile  # noqa: E402


def run(script, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *args],
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        k, _, v = line.partition(" = ")
        out[k.strip()] = float(v)
    return out


@pytest.mark.parametrize("case, slope", [("ramp_up.raw", 2.5e-3), ("ramp_down.raw", -4e-3)])
def test_drift_ramp_of_known_slope(case, slope):
    r = run("drift.py", os.path.join(CASES, case))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    # from 10 ms to 1 s of hold the line moves by slope * 0.99 s, a magnitude whatever its sign
    assert f["drift_mv"] == pytest.approx(abs(slope) * 0.99 * 1e3, rel=1e-6)
    assert f["drift_slope_mv_s"] == pytest.approx(slope * 1e3, rel=1e-6)


def test_drift_takes_the_largest_excursion():
    # the held level rises 0.49 mV above its 10 ms value and comes back to within 0.01 mV of it by 1 s:
    # the drift is the peak, not the change between the window's ends
    r = run("drift.py", os.path.join(CASES, "hold_bump.raw"))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["drift_mv"] == pytest.approx(0.49, rel=1e-6)


def test_drift_truncated_raw_fails():
    r = run("drift.py", os.path.join(CASES, "truncated.raw"))
    assert r.returncode != 0
    assert "cut short" in r.stderr
    assert "drift_mv" not in r.stdout


def test_drift_run_shorter_than_window_fails():
    t = np.linspace(0, 0.5, 50)
    with pytest.raises(rawfile.RawError):
        drift.drift(t, np.zeros_like(t), 0.1)


def test_drift_no_hold_fails():
    t = np.linspace(0, 2, 50)
    with pytest.raises(rawfile.RawError):
        drift.hold_start(t, np.full_like(t, 1.2))


def test_drift_floor_criteria_met():
    r = run("drift.py", os.path.join(CASES, "hold_main.raw"), "--compare",
            "lo=" + os.path.join(CASES, "hold_lo_ok.raw"), "--null", "v(xn)")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["drift_mv"] == pytest.approx(0.3 * 0.99, rel=1e-6)
    assert f["drift_lo_mv"] == pytest.approx(0.31 * 0.99, rel=1e-6)
    assert f["lo_change_pct"] == pytest.approx(100 / 30, rel=1e-3)
    assert f["null_drift_mv"] == pytest.approx(0.01 * 0.99, rel=1e-6)
    assert f["null_ratio"] == pytest.approx(1 / 30, rel=1e-3)


@pytest.mark.parametrize("lower, null, words", [("hold_lo_bad.raw", None, "in the run lo"),
                                                ("hold_lo_ok.raw", "hold_null_bad.raw", "null node")])
def test_drift_floor_criteria_missed_fail(lower, null, words):
    main = os.path.join(CASES, null or "hold_main.raw")
    r = run("drift.py", main, "--compare", "lo=" + os.path.join(CASES, lower), "--null", "v(xn)")
    assert r.returncode != 0
    assert words in r.stderr
    # the figures are still printed, for the record, before the error
    assert "drift_mv" in r.stdout


@pytest.mark.parametrize("message", ["option: too many args.", "tran simulation(s) aborted",
                                     "doAnalyses: TRAN:  Timestep too small; time = 1e-6"])
def test_drift_log_with_errors_fails(tmp_path, message):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: * hold\n{message}\nNo. of Data Rows : 2000\n")
    r = run("drift.py", os.path.join(CASES, "hold_main.raw"), "--log", str(log))
    assert r.returncode != 0
    assert "drift_mv" not in r.stdout


def leak_cases(*names):
    return [os.path.join(CASES, f"leak_{k}.raw") for k in names]


def test_leakage_reduction_is_a_lower_bound():
    r = run("leakage.py", *leak_cases("en", "dis", "en_lo", "dis_lo"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    # NMOS n+ junction 2 fA out of the node; PMOS p+ junction 152 fA in (reported as +152 with the
    # PMOS type sign, so -152 into its terminal): disabled net +150 fA, enabled -2 fA
    assert f["leak_en_fa"] == pytest.approx(-2.0)
    assert f["leak_dis_fa"] == pytest.approx(150.0)
    assert f["floor_fa"] == pytest.approx(0.1)
    assert f["reduction"] == pytest.approx(150 / 2.1)
    assert f["probe_en_fa"] == pytest.approx(-1.7)


def test_leakage_signs_are_kept():
    # p+ leakage into X and n+ leakage out of it partly cancel: the disabled net is their difference
    red, _ = leakage.reduction(-2e-15, 6e-15 - 2e-15, -2e-15)
    assert red == pytest.approx(2.0)


def test_leakage_moving_with_tolerance_fails():
    r = run("leakage.py", *leak_cases("en", "dis", "en_far", "dis_lo"))
    assert r.returncode != 0
    assert "R5" in r.stderr
    assert "reduction" not in r.stdout


def test_leakage_third_setting_moving_fails():
    # the base and LO settings agree; the third (--hi) moves the enabled figure beyond 10 %
    r = run("leakage.py", *leak_cases("en", "dis", "en_lo", "dis_lo"), "--hi", *leak_cases("en_far", "dis_lo"))
    assert r.returncode != 0
    assert "R5" in r.stderr
    assert "reduction" not in r.stdout


def test_leakage_third_setting_sets_the_floor():
    r = run("leakage.py", *leak_cases("en", "dis", "en_lo", "dis_lo"), "--hi", *leak_cases("en", "dis"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["floor_fa"] == pytest.approx(0.1)      # the larger move: LO's, the third's is zero
    assert f["leak_en_hi_fa"] == pytest.approx(-2.0)


def test_leakage_floor_from_every_setting():
    # LO moves the enabled figure by 0.1 fA, the third setting by 0.15 fA: the floor is the larger
    r = run("leakage.py", *leak_cases("en", "dis", "en_lo", "dis_lo"), "--hi", *leak_cases("en_hi", "dis"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["floor_fa"] == pytest.approx(0.15)
    assert f["reduction"] == pytest.approx(150 / 2.15)


def test_leakage_without_terminal_currents_fails():
    r = run("leakage.py", *[os.path.join(CASES, "ramp_up.raw")] * 4)
    assert r.returncode != 0
    assert "reduction" not in r.stdout


def test_leakage_truncated_raw_fails():
    r = run("leakage.py", *[os.path.join(CASES, "truncated.raw")] * 4)
    assert r.returncode != 0
    assert "reduction" not in r.stdout


def test_pm_matches_analytic_loop(tmp_path):
    env = dict(os.environ, HOME=str(tmp_path))
    subprocess.run(["ngspice", "-b", os.path.join(CASES, "pm_loop.sp")], cwd=tmp_path, env=env,
                   check=True, capture_output=True)
    r = run("pm.py", str(tmp_path / "vrun.raw"), str(tmp_path / "irun.raw"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    freq = np.logspace(0, 8, 20001)
    s = 2j * np.pi * freq
    zi = 1 / (1 / 100e3 + s * 1e-9)
    t = 1000 / (1 + s / (2 * np.pi * 10)) * zi / (zi + 10e3)
    pm_ref, fu_ref, _ = pm.margin(freq, t)
    assert f["pm_deg"] == pytest.approx(pm_ref, abs=0.5)
    assert f["ugf_hz_1"] == pytest.approx(fu_ref, rel=0.02)


def test_pm_truncated_raw_fails():
    r = run("pm.py", os.path.join(CASES, "truncated.raw"), os.path.join(CASES, "truncated.raw"))
    assert r.returncode != 0
    assert "pm_deg" not in r.stdout


def test_pm_no_crossing_fails():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(rawfile.RawError):
        pm.margin(freq, 0.5 / (1 + 1j * freq / 10))


def test_pm_sign_flipped_fails():
    # the same two-pole loop with its sign flipped is positive feedback: no margin, an error
    freq = np.logspace(0, 8, 2001)
    s = 2j * np.pi * freq
    t = 1000 / (1 + s / (2 * np.pi * 10)) / (1 + s / (2 * np.pi * 1e5))
    assert pm.margin(freq, t)[0] > 0
    with pytest.raises(rawfile.RawError, match="not positive"):
        pm.margin(freq, -t)


@pytest.mark.parametrize("first, second, pm_worst, f_low, f_high", [
    (-90.0, -170.0, 10.0, 1e4, 2.05e4),
    (-170.0, -90.0, 10.0, 0.98e3, 1.02e3),
])
def test_pm_two_crossings_judges_the_worst(first, second, pm_worst, f_low, f_high):
    # T starts at -20 deg, |T| falls through 1 at 1 kHz with phase `first`, comes back above 1 from 10
    # to 20 kHz with phase `second`, and falls again: the margin is the worse crossing's, wherever it
    # lies. With the worse one first, a script that takes the last crossing reads 90 deg at 20 kHz.
    # The two crossings of the bump tie at 10 deg, and its falling one interpolates to 20.008 kHz on
    # this grid, so the first case's bound is 20.5 kHz whichever of the tied crossings is reported.
    freq = np.logspace(0, 7, 7001)
    mag = 1e3 / freq
    bump = (freq > 1e4) & (freq < 2e4)
    mag[bump] = 2.0
    phase = np.where(freq < 100, -20.0, np.where(freq < 5e3, first, second))
    t = mag * np.exp(1j * np.radians(phase))
    pm_deg, fu, _ = pm.margin(freq, t)
    assert pm_deg == pytest.approx(pm_worst)
    assert f_low <= fu <= f_high
