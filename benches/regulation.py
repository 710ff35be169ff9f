"""Figures of the regulation bench from its ngspice log (benches/regulation.sp).

Reads the deck's lines
  sar K W CMP EO KEEP HI one SAR decision of EA K (trial weight W, read-back CMP, output EO, kept 0/1,
                         HI the rail the op started from)
  found C1 C2            the codes the SAR found
  follow T1 E1 T2 E2     follower errors EOk - sensed node (mV) of EA1 at code T1 and EA2 at T2, 27 C
  hold T S1 S4           A - X and B - Y (mV) in hold with the found codes, at T C
and prints the figures that the sign-off rows name:
  within_1mv = 1 if |A - X| and |B - Y| at the bench temperature are both at most 1 mV, else 0
  pretrim_mv = EA1's error with no trim, (E(15) + E(16)) / 2, signed: one value a sample, as the
               row's sigma asks (EA2's, from the same draw, goes to stderr)
  code_error = |found - nearest| for each EA (two lines), the nearest code being the measured code of
               least |E|; it must have measured neighbours on both sides (or be at 0 or 31)
The deck solves each state by attempts (benches/inc/solve_state.sp: a reset and an op, Newton's
iteration from the nodesets, then one convergence aid if that fails) and prints after each attempt
  solved AID             the attempt with aid AID solved; the state's result line follows
  unsolved AID           the attempt with aid AID failed; the deck tries the next aid
  gave up                every aid failed; the run ends there
Details go to stderr. Each state is judged by its last attempt alone: the text of an attempt that
the deck marked 'unsolved' is counted as a retry and not searched. The log is rejected (exit 1)
if the deck gave up, if a state's last attempt is not marked 'solved', if it solved with a negative
aid (a comparator started from the rail that the follower errors do not predict, a last resort that
is never accepted), or if the text of a state's last attempt (or the log's tail) holds a failed or
aborted step, a transient operating point or an ngspice error (a failed op becomes a transient one,
and a failed measure reprints its last good value: design review F11). Within one op the one
pardon is ngspice's own chain of aids: 'Dynamic gmin stepping failed' (or another gmin or source
stepping warning) followed, in the same op, by a stepping method that 'completed', which is a
Newton solution at the full gmin and sources. It is also rejected if a line is missing, if the SAR
lines do not add up to the found codes, if an attempt holds other than one analysis, if an analysis
ran at another temperature than planned (27 C for the trim and follower steps and the first hold,
--temp for the last one), or if a comparator decision contradicts the follower error at its trial
code: the comparator sees E(T) - s/2 (s the mean step over the measured codes, so s/2 is the one
unit of the trim shift), and where that is larger than s/4 its sign must be the read-back's (high:
clear the bit). E(T) is the
follower error measured at code T where the log has one, else the line through codes 15 and 16.
A retry that lands in another solution of a comparator state fails the run there.

Usage: python3 benches/regulation.py RUN.LOG [--temp T]
"""
import argparse
import re
import sys

BAD = re.compile(r"failed|aborted|transient op|error|timestep too small", re.IGNORECASE)
# ngspice's chain of aids inside one op: a step that gave up, and a later one that converged
STEP_FAILED = re.compile(r"^Warning: (Dynamic gmin stepping|True gmin stepping|gmin stepping|"
                         r"Last gmin step|gmin step|source stepping) failed\s*$", re.IGNORECASE)
STEP_START = re.compile(r"^Note: Starting .*stepping\s*$", re.IGNORECASE)
STEP_DONE = re.compile(r"^Note: (Dynamic gmin|True gmin|gmin|source) stepping completed\s*$",
                       re.IGNORECASE)
RESULT = ("sar", "follow", "hold")
WEIGHTS = [16, 8, 4, 2, 1]


def judge(lines, what):
    """Raise if the text of a state's last attempt shows an op that did not solve outright."""
    done = [i for i, ln in enumerate(lines) if STEP_DONE.match(ln.strip())]
    bad = [ln.strip() for i, ln in enumerate(lines) if BAD.search(ln)
           and not (STEP_FAILED.match(ln.strip()) and any(j > i for j in done))]
    if bad:
        # a transient op is named first: it is what a failed op falls back to
        bad.sort(key=lambda ln: "transient op" not in ln.lower())
        raise ValueError(f"log rejected at {what}: {bad[0]!r}")


def parse(text):
    """The deck's lines, the temperature of each state's solved analysis, and the retries."""
    sar, found, follow, hold, temps, retries, stepped = [], None, [], [], [], [], []
    seg, solved = [], None
    for ln in text.splitlines():
        w = ln.split()
        head = w[0] if w else ""
        if ln.strip() == "gave up":
            raise ValueError(f"log rejected: the deck gave up after {len(retries)} failed attempts")
        analyses = [float(x.split()[5]) for x in seg if x.startswith("Doing analysis at TEMP")]
        if head == "unsolved":
            if len(w) != 2 or len(analyses) != 1:
                raise ValueError(f"{len(analyses)} analyses before {ln.strip()!r}, not 1")
            retries.append((len(sar) + len(follow) + len(hold), int(w[1])))
            seg = []
            continue
        if head == "solved":
            if len(w) != 2 or solved is not None:
                raise ValueError(f"unexpected line: {ln.strip()!r}")
            solved = int(w[1])
            continue
        if head not in RESULT:
            seg.append(ln)
            if head == "found" and len(w) == 3:
                found = (int(w[1]), int(w[2]))
            elif head == "found":
                raise ValueError(f"incomplete line: {ln.strip()!r}")
            continue
        if len(analyses) != 1:
            raise ValueError(f"{len(analyses)} analyses before {ln.strip()!r}, not 1")
        if solved is None:
            raise ValueError(f"no 'solved' line before {ln.strip()!r}")
        if solved < 0:
            raise ValueError(f"log rejected at {ln.strip()!r}: solved only from the other rail (aid {solved})")
        judge(seg, ln.strip())
        temps.append(analyses[0])
        stepped.append(any(STEP_START.match(x.strip()) for x in seg))
        seg, solved = [], None
        if head == "sar" and len(w) == 7:
            sar.append((int(w[1]), int(w[2]), float(w[3]), float(w[4]), int(w[5]), int(w[6])))
        elif head == "follow" and len(w) == 5:
            follow.append((int(w[1]), float(w[2]), int(w[3]), float(w[4])))
        elif head == "hold" and len(w) == 4:
            hold.append((float(w[1]), float(w[2]), float(w[3])))
        else:
            raise ValueError(f"incomplete line: {ln.strip()!r}")
    if solved is not None:
        raise ValueError(f"'solved {solved}' with no result line after it")
    judge(seg, "the end of the log")
    return sar, found, follow, hold, temps, retries, stepped


def check(sar, found, follow, hold, temps, temp):
    if found is None:
        raise ValueError("no 'found' line")
    for k in (1, 2):
        steps = [s for s in sar if s[0] == k]
        if [s[1] for s in steps] != WEIGHTS:
            raise ValueError(f"EA{k}: {len(steps)} SAR decisions, not the five of 16..1")
        if sum(s[1] for s in steps if s[4]) != found[k - 1]:
            raise ValueError(f"EA{k}: the SAR decisions do not add up to code {found[k - 1]}")
    if len(follow) < 3 or follow[0][0::2] != (15, 15) or follow[1][0::2] != (16, 16):
        raise ValueError("the follower errors at codes 15 and 16 are missing")
    if len(hold) != 2:
        raise ValueError(f"{len(hold)} hold lines, not 2")
    if len(temps) != len(sar) + len(follow) + len(hold):
        raise ValueError(f"{len(temps)} analyses for {len(sar) + len(follow) + len(hold)} results")
    plan = [27.0] * (len(temps) - 1) + [hold[1][0]]
    if temp is not None and abs(hold[1][0] - temp) > 1e-6:
        raise ValueError(f"hold at {hold[1][0]} C, bench at {temp} C")
    if any(abs(a - b) > 1e-6 for a, b in zip(temps, plan)) or abs(hold[0][0] - 27) > 1e-6:
        raise ValueError(f"analysis temperatures {temps}, planned {plan}")


def follower_error(follow, k, code):
    """EA k's follower error at code (mV): measured where the log has it, else the line through
    codes 15 and 16 (the first two follow lines)."""
    for f in follow:
        if f[2 * k - 2] == code:
            return f[2 * k - 1]
    e15, e16 = follow[0][2 * k - 1], follow[1][2 * k - 1]
    return e15 + (code - 15) * (e16 - e15)


def mean_step(follow, k):
    """EA k's mean step (mV a code) over the widest span of measured codes. The shift under CAL is
    one unit, half a mean step: the step from 15 to 16 alone moves with the MSB's mismatch."""
    err = {f[2 * k - 2]: f[2 * k - 1] for f in follow}
    lo, hi = min(err), max(err)
    return (err[hi] - err[lo]) / (hi - lo)


def check_comparator(sar, follow):
    """Raise if a SAR decision contradicts the follower error at its trial code (see the top)."""
    for k in (1, 2):
        step = mean_step(follow, k)
        if not step > 0:
            raise ValueError(f"EA{k}: mean step {step:.4f} mV, not positive")
        code = 0
        for s in (x for x in sar if x[0] == k):
            trial = code + s[1]
            seen = follower_error(follow, k, trial) - step / 2
            if abs(seen) > step / 4 and (seen > 0) == bool(s[4]):
                raise ValueError(f"EA{k}: comparator {'kept' if s[4] else 'cleared'} code {trial}, "
                                 f"where the follower error less half a step is {seen:+.4f} mV")
            code += s[1] * s[4]


def nearest(follow, k, code):
    """The measured code of least |error| for EA k, with both neighbours measured."""
    err = {}
    for f in follow:
        err.setdefault(f[2 * k - 2], f[2 * k - 1])
    best = min(err, key=lambda c: abs(err[c]))
    for c in (best - 1, best + 1, code - 1, code + 1):
        if 0 <= c <= 31 and c not in err:
            raise ValueError(f"EA{k}: no follower error at code {c}, next to {best} or {code}")
    return best, err


def figures(text, temp=None):
    sar, found, follow, hold, temps, retries, stepped = parse(text)
    check(sar, found, follow, hold, temps, temp)
    check_comparator(sar, follow)
    s1, s4 = hold[1][1], hold[1][2]
    out = [("within_1mv", int(abs(s1) <= 1.0 and abs(s4) <= 1.0))]
    notes = [f"hold at {hold[0][0]:g} C: {hold[0][1]:.4f} {hold[0][2]:.4f} mV; "
             f"at {hold[1][0]:g} C: {s1:.4f} {s4:.4f} mV"]
    pre = [(follow[0][2 * k - 1] + follow[1][2 * k - 1]) / 2 for k in (1, 2)]
    out.append(("pretrim_mv", pre[0]))
    notes.append(f"pre-trim offset EA1 {pre[0]:.4f} mV, EA2 {pre[1]:.4f} mV")
    states = sorted({r[0] for r in retries})
    notes.append(f"{len(retries)} failed attempts retried, in {len(states)} of "
                 f"{len(sar) + len(follow) + len(hold)} states (aids tried: "
                 f"{' '.join(str(r[1]) for r in retries) or 'none'})")
    notes.append(f"{len(stepped) - sum(stepped)} of {len(stepped)} solved ops solved by Newton's "
                 f"iteration from the nodesets, {sum(stepped)} went on to gmin or source stepping")
    guess = sum(1 for x in sar if x[5] == x[4])
    notes.append(f"{guess} of {len(sar)} trim ops started at the rail they did not end at")
    for k in (1, 2):
        best, err = nearest(follow, k, found[k - 1])
        out.append(("code_error", abs(found[k - 1] - best)))
        notes.append(f"EA{k}: found {found[k - 1]} (error {err[found[k - 1]]:.4f} mV), nearest {best} "
                     f"({err[best]:.4f} mV), found - nearest {found[k - 1] - best}")
    return out, notes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log")
    ap.add_argument("--temp", type=float, default=None, help="the bench temperature (C)")
    a = ap.parse_args(argv)
    try:
        with open(a.log, errors="replace") as f:
            out, notes = figures(f.read(), a.temp)
    except (OSError, ValueError) as err:
        print(f"regulation: {err}", file=sys.stderr)
        return 1
    for n in notes:
        print(f"regulation: {n}", file=sys.stderr)
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
