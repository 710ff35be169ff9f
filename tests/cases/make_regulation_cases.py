"""Writes the regulation-bench logs in tests/cases/ that tests/test_regulation.py reads (generated
files: run `python3 tests/cases/make_regulation_cases.py` to make them again; they are committed
with this generator). Each imitates the log of benches/regulation.sp: an ngspice 'Doing analysis'
line and the deck's 'solved AID' line before each result line of the deck but 'found'.

- regulation_good.log: a whole search, trim at 27 C, hold at 70 C; EA1 ends on 16 (nearest 16),
  EA2 on 15 (nearest 15), residuals -0.26 and +0.21 mV, pre-trim -0.449 and +0.495 mV.
- regulation_failed_measure.log: the same with a failed measure (ngspice reprints its last value).
- regulation_failed_op.log: the same with one trim op failed, fallen back to a transient op.
- regulation_cut.log: the same cut short after the found codes (no follower walk, no hold).
- regulation_over.log: the same with A - X of 1.2 mV at 70 C (within_1mv = 0).
- regulation_over_s4.log: the same with A - X within and B - Y of 1.2 mV at 70 C (within_1mv = 0).
- regulation_true_gmin.log: the good log with one trim op solved by ngspice's true gmin stepping
  after its dynamic gmin stepping failed (solved: accepted).
- regulation_retry.log: the good log with EA1's second SAR op unsolved at aids 5 and 3 (every
  step of the op failed, no transient op: the deck's 'unsolved AID' lines) and solved at aid 10,
  and one follower op unsolved at aid 5 and solved at 3 (accepted, the same figures).
- regulation_retry_transient.log: the same SAR op, whose last attempt solved only through a
  transient op (rejected).
- regulation_gave_up.log: the same SAR op unsolved at every aid; the deck prints 'gave up' and
  ends (rejected).
- regulation_direct.log: the good log with its ops solved by Newton's iteration from the nodesets
  alone, but the first (a singular matrix, then dynamic gmin stepping) and EA1's second SAR op
  (gmin stepping): accepted, the same figures.
- regulation_retry_failed_last.log: the same SAR op retried, its last attempt failed too but a
  result line follows it (rejected: only a last attempt that solved counts).
- regulation_other_rail.log: the same SAR op unsolved at aids 3, 10, 5 and 0 and solved at -3,
  from the rail that the follower errors do not predict (rejected).
- regulation_cmp_contradicts.log: EA1 keeps trial code 18, where the line through codes 15 and 16
  puts the follower error 0.41 mV above half a step, so the comparator should have cleared it
  (rejected: a retry that landed in another solution).
- regulation_no_solved.log: the good log with one state's 'solved' line missing (rejected).
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))

RESULTS = [
    "follow 15 -0.664735 15 0.237188",
    "follow 16 -0.234185 16 0.75301",
    "sar 1 16 5.77887E-08 0.00916614 1 0",
    "sar 1 8 1.2 3.3 0 1",
    "sar 1 4 1.2 3.3 0 1",
    "sar 1 2 1.2 3.29999 0 1",
    "sar 1 1 1.2 3.00945 0 1",
    "sar 2 16 1.2 3.29998 0 1",
    "sar 2 8 3.70287E-08 0.00482343 1 0",
    "sar 2 4 3.70285E-08 0.00492569 1 0",
    "sar 2 2 3.70196E-08 0.00865705 1 0",
    "sar 2 1 3.65368E-08 0.109584 1 0",
    "found 16 15",
    "follow 16 -0.234185 15 0.237188",
    "follow 15 -0.664735 14 -0.263546",
    "follow 17 0.277865 16 0.75301",
    "hold 27 -0.234185 0.237188",
    "hold 70 -0.261270 0.210552",
]


SOLVED = ["Using KLU as Direct Linear Solver", "Note: Starting dynamic gmin stepping",
          "Note: Dynamic gmin stepping completed", "No. of Data Rows : 1"]
# an op of which every step failed, with the transient op off (as in the deck)
FAILED_STEPS = ["Using KLU as Direct Linear Solver", "Note: Starting dynamic gmin stepping",
                "Warning: singular matrix:  check node n.xana.xbuf.xrz.nr1#i1",
                "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
                "Warning: True gmin stepping failed", "Note: Starting source stepping",
                "Warning: source stepping failed",
                "Error: The operating point could not be simulated successfully.",
                "DC solution failed -", "doAnalyses: Too many iterations without convergence",
                "op simulation(s) aborted",
                "Warning from checkvalid: vector xana.eo1 is not available or has zero length."]
TRUE_GMIN = ["Using KLU as Direct Linear Solver", "Note: Starting dynamic gmin stepping",
             "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
             "Note: True gmin stepping completed", "No. of Data Rows : 1"]
# an op solved by Newton's iteration from the nodesets, no stepping (the deck's 500 iterations)
DIRECT = ["Using KLU as Direct Linear Solver", "No. of Data Rows : 1"]
# Newton's iteration met a singular matrix; gmin stepping then solved the op
SINGULAR = ["Using KLU as Direct Linear Solver",
            "Warning: singular matrix:  check node n.xana.xcore.x319.nsg13_hv_pmos#SI",
            "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
            "No. of Data Rows : 1"]
TRANSIENT = FAILED_STEPS[:8] + ["Note: Transient op started", "Note: Transient op finished successfully",
                                "No. of Data Rows : 1"]


def failed(aid, t=27.0):
    """One attempt that did not solve, the deck's line, and the next attempt's analysis line."""
    return FAILED_STEPS + [f"unsolved {aid}", "Reset re-loads circuit * run at ff_hot, 3.6 V, 70 C", "",
                           f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000", ""]


def log(results, extra=None, cut=None, body=None, solved=None):
    """A log; body[i] replaces the solver lines of result i's analysis and solved[i] its aid (3
    unless given; None: no 'solved' line); a result None ends the log after its analysis (the deck
    quit)."""
    out = ["", "Note: No compatibility mode selected!", "", "Circuit: * run at ff_hot, 3.6 V, 70 C", "",
           "trim at 27 C, hold at 70 C"]
    for i, r in enumerate(results[:cut]):
        t = 70.0 if r and r.startswith("hold 70") else 27.0
        if r is None or not r.startswith("found"):
            out += [f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000", ""]
            out += (body or {}).get(i, SOLVED)
            aid = (solved or {}).get(i, 3)
            if r is not None and aid is not None:
                out.append(f"solved {aid}")
        if extra and i in extra:
            out += extra[i]
        if r is None:
            return "\n".join(out) + "\n"
        out.append(r)
    if cut is None:
        out.append("Note: Simulation executed from .control section ")
    return "\n".join(out) + "\n"


def write(name, text):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(text)


if __name__ == "__main__":
    write("regulation_good.log", log(RESULTS))
    write("regulation_failed_measure.log",
          log(RESULTS, extra={16: ["Error: measure  s1 failed:", "	measure 's1'  failed"]}))
    failed_op = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                 "Warning: source stepping failed", "Note: Transient op started",
                 "Error: Transient op failed, timestep too small",
                 "Error: The operating point could not be simulated successfully.",
                 "op simulation(s) aborted"]
    write("regulation_failed_op.log", log(RESULTS, extra={4: failed_op}))
    write("regulation_cut.log", log(RESULTS, cut=13))
    over = list(RESULTS)
    over[-1] = "hold 70 -1.200000 0.210552"
    write("regulation_over.log", log(over))
    write("regulation_true_gmin.log", log(RESULTS, body={4: TRUE_GMIN}))
    write("regulation_retry.log", log(RESULTS, body={3: failed(5) + failed(3) + SOLVED,
                                                    14: failed(5) + SOLVED}, solved={3: 10}))
    write("regulation_retry_transient.log", log(RESULTS, body={3: failed(5) + TRANSIENT}))
    write("regulation_gave_up.log",
          log(RESULTS[:3] + [None], body={3: sum((failed(a) for a in (5, 3, 10, 0, -5, -3)), [])
                                          + FAILED_STEPS + ["unsolved -10", "gave up"]}))
    direct = {i: DIRECT for i in range(len(RESULTS))}
    direct.update({0: SINGULAR, 3: SOLVED})
    write("regulation_direct.log", log(RESULTS, body=direct))
    write("regulation_retry_failed_last.log", log(RESULTS, body={3: failed(5) + FAILED_STEPS}))
    s4_over = list(RESULTS)
    s4_over[-1] = "hold 70 -0.261270 1.200000"
    write("regulation_over_s4.log", log(s4_over))
    write("regulation_other_rail.log",
          log(RESULTS, body={3: sum((failed(a) for a in (3, 10, 5, 0)), []) + SOLVED}, solved={3: -3}))
    contra = list(RESULTS)
    contra[5] = "sar 1 2 5.7E-08 0.009 1 0"
    contra[12] = "found 18 15"
    write("regulation_cmp_contradicts.log", log(contra))
    write("regulation_no_solved.log", log(RESULTS, solved={8: None}))
