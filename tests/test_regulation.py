"""Tests of benches/regulation.py, the regulation bench's log reader (design review F11)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import regulation  # noqa: E402

sys.path.insert(0, CASES)
import make_regulation_cases as mk  # noqa: E402


def run(case, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "regulation.py"),
                           os.path.join(CASES, case), *args], capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        k, _, v = line.partition(" = ")
        out.setdefault(k.strip(), []).append(float(v))
    return out


def read(case):
    with open(os.path.join(CASES, case)) as f:
        return f.read()


def test_good_log():
    r = run("regulation_good.log", "--temp", "70")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    # only the figures that rows name
    assert sorted(f) == ["code_error", "pretrim_mv", "within_1mv"]
    assert f["within_1mv"] == [1]
    # one pre-trim value a sample (EA1's), as a sigma over samples needs
    assert f["pretrim_mv"] == pytest.approx([(-0.664735 - 0.234185) / 2])
    assert "EA2 0.4951" in r.stderr
    assert f["code_error"] == [0, 0]
    assert "nearest 16" in r.stderr and "nearest 15" in r.stderr


def test_residual_over_1mv():
    r = run("regulation_over.log", "--temp", "70")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["within_1mv"] == [0]


@pytest.mark.parametrize("case", ["regulation_failed_measure.log", "regulation_failed_op.log",
                                  "regulation_cut.log"])
def test_rejected_logs(case):
    r = run(case, "--temp", "70")
    assert r.returncode != 0
    assert r.stdout == ""


def test_wrong_bench_temperature():
    r = run("regulation_good.log", "--temp", "0")
    assert r.returncode != 0 and "bench at 0" in r.stderr


def test_found_code_off_the_nearest():
    # EA1's SAR keeps 15 where 16 is nearest (the first cut's fault F2, a comparator shifted by less
    # than a quarter step): code_error 1 for EA1
    res = list(mk.RESULTS)
    res[0:2] = ["follow 15 -0.28 15 0.237188", "follow 16 0.15 16 0.75301"]
    res[2:7] = ["sar 1 16 1.2 3.3 0 1", "sar 1 8 5.7E-08 0.009 1 0", "sar 1 4 5.7E-08 0.009 1 0",
                "sar 1 2 5.7E-08 0.009 1 0", "sar 1 1 5.7E-08 0.009 1 0"]
    res[12:16] = ["found 15 15", "follow 15 -0.28 15 0.237188", "follow 14 -0.71 14 -0.263546",
                  "follow 16 0.15 16 0.75301", "follow 17 0.58 16 0.75301"]
    out, notes = regulation.figures(mk.log(res), 70)
    assert [v for k, v in out if k == "code_error"] == [1, 0]
    assert any("found 15" in n and "nearest 16" in n for n in notes)


def test_switch_s4_over_alone():
    # B - Y over 1 mV with A - X within: the sample fails
    r = run("regulation_over_s4.log", "--temp", "70")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["within_1mv"] == [0]


def test_comparator_against_follower_error():
    # EA1 keeps code 18, where the follower line puts E - s/2 at +0.41 mV: another solution
    r = run("regulation_cmp_contradicts.log", "--temp", "70")
    assert r.returncode != 0 and r.stdout == ""
    assert "EA1: comparator kept code 18" in r.stderr


def test_comparator_shift_from_the_mean_step():
    # A log of the bench itself (ff_hot, mismatch seed 38): EA2's step from 15 to 16 is 0.33 mV where
    # its mean over codes 14 to 17 is 0.46 mV. Keeping 16 agrees with the one-unit shift (E - s/2 =
    # +0.024 mV), and contradicts half of the 15-to-16 step alone (+0.089 mV, over its quarter).
    r = run("regulation_msb_mismatch.log", "--temp", "70")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["within_1mv"] == [1] and f["code_error"] == [0, 1]


def test_comparator_within_a_quarter_step_not_judged():
    # the same decision flipped at trial 17, where E - s/2 is +0.06 mV, under a quarter step (0.11)
    res = list(mk.RESULTS)
    res[6] = "sar 1 1 5.7E-08 0.009 1 0"
    res[12] = "found 17 15"
    res[13:16] = ["follow 17 0.277865 15 0.237188", "follow 16 -0.234185 14 -0.263546",
                  "follow 18 0.7 16 0.75301"]
    out, _ = regulation.figures(mk.log(res), 70)
    assert [v for k, v in out if k == "code_error"] == [1, 0]


def test_other_rail_rejected():
    r = run("regulation_other_rail.log", "--temp", "70")
    assert r.returncode != 0 and r.stdout == ""
    assert "solved only from the other rail (aid -3)" in r.stderr


def test_missing_solved_line_rejected():
    r = run("regulation_no_solved.log", "--temp", "70")
    assert r.returncode != 0 and r.stdout == ""
    assert "no 'solved' line" in r.stderr


def test_sar_lines_must_add_up():
    text = read("regulation_good.log").replace("found 16 15", "found 17 15")
    with pytest.raises(ValueError, match="do not add up"):
        regulation.figures(text, 70)


def test_missing_neighbour_of_found_code():
    text = read("regulation_good.log").replace("follow 17 0.277865 16 0.75301", "follow 18 0.8 16 0.75301")
    with pytest.raises(ValueError, match="no follower error at code 17"):
        regulation.figures(text, 70)


def test_true_gmin_stepping_solves():
    # dynamic gmin stepping gave up and true gmin stepping completed in the same op: a solution
    r = run("regulation_true_gmin.log", "--temp", "70")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == figures(run("regulation_good.log", "--temp", "70").stdout)


def test_direct_newton_solves():
    # ops solved by Newton's iteration alone (no stepping lines), one after a singular-matrix warning
    r = run("regulation_direct.log", "--temp", "70")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == figures(run("regulation_good.log", "--temp", "70").stdout)
    assert "15 of 17 solved ops solved by Newton's iteration from the nodesets, 2 went on" in r.stderr


def test_retried_states_accepted():
    # a state whose last attempt solved counts; the failed attempts before it are retries
    r = run("regulation_retry.log", "--temp", "70")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == figures(run("regulation_good.log", "--temp", "70").stdout)
    assert "3 failed attempts retried, in 2 of 17 states (aids tried: 5 3 5)" in r.stderr


@pytest.mark.parametrize("case, why", [
    ("regulation_gave_up.log", "gave up after 7 failed attempts"),
    ("regulation_retry_transient.log", "Transient op"),
    ("regulation_retry_failed_last.log", "Dynamic gmin stepping failed"),
])
def test_unsolved_states_rejected(case, why):
    r = run(case, "--temp", "70")
    assert r.returncode != 0 and r.stdout == ""
    assert why in r.stderr


def test_attempt_must_hold_one_analysis():
    text = read("regulation_retry.log").replace("unsolved 3", "Doing analysis at TEMP = 27.000000\nunsolved 3")
    with pytest.raises(ValueError, match="2 analyses before 'unsolved 3'"):
        regulation.figures(text, 70)
