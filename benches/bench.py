"""Runs a deck on the netlist that signoff configured, with the held node's devices named from it.

A command bench (signoff/amalf.toml, `command = "python3 benches/bench.py DECK ..."`): the drawn core
is extracted flat, and Magic numbers its devices (X0, X1, ...), so a deck cannot name the hold
capacitor or the devices on the held nodes ahead of the run. This script reads $SIGNOFF_NETLIST (the
extracted core and the other cells' schematics) and cells/amalf_ana.spice, walks the hierarchy from
amalf_ana (instance xana in every bench) down to the kit's devices, and writes the deck's run copy with
a first .control block that sets

    holdcap   the hold capacitor: the cap_cmim between X and VIN (alter @r.{$holdcap}.r1[...])
    terms     every MOS terminal on the held nodes X and Y, as @n.<device>.<model>[ide|ige|ise|ibe]

The run copy includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, drops the deck's own includes of the
cells that the netlist holds, and reads every other include and $ROOT from the project's root. A
control line 'source FILE' of an ngspice script (first line '*ng_script') is replaced by the script's
text: ngspice 45 hands a variable's value to 'option' as a string inside a script that is sourced
from within a loop ('bad type given for option temp'), and inline it runs as written.
ngspice runs in $SIGNOFF_DIR (log run.log); the run fails on a non-zero exit or an error in the log.
The figures the deck echoes ("name = number") go to stdout, then each --post command runs
($SIGNOFF_DIR in its words is the run folder) and its output is passed on.

With --retries (the regulation bench) the deck solves each state by attempts, and a failed attempt
leaves an error line in the log; the log is then judged state by state by the deck's --post script
(benches/regulation.py), not by this script's check of the whole log. A non-zero exit still fails.

With --first-hold (the model bench) the run copy leaves out the control lines from the deck's line
'* first hold ends' to its '.endc': benches/hold.sp then runs its trim and its first hold only. The
model bench also passes vectors to add to the deck's 'write FILE' lines (run_deck's `writes`, a dict
FILE -> vectors).

Usage: python3 benches/bench.py DECK [--first-hold | --retries] [--post "CMD"]...
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
HELD = ("xana.xcore.x", "xana.y")          # X (inside the core) and Y (amalf_ana's net)
MOS = {"sg13_hv_pmos": ("d", "g", "s", "b"), "sg13_hv_nmos": ("d", "g", "s", "b")}
TERM = {"d": "[ide]", "g": "[ige]", "s": "[ise]", "b": "[ibe]"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)
ERRORS = ("error", "too many args", "transient op", "simulation interrupted")
FIRST_HOLD_END = "* first hold ends"


class BenchError(Exception):
    pass


def lines_of(path):
    """Logical lines of a SPICE file: continuations joined, comments dropped, lower case."""
    out = []
    with open(path, errors="replace") as f:
        for raw in f:
            s = raw.split("$")[0].rstrip() if " $" in raw or "\t$" in raw else raw.rstrip()
            if not s.strip() or s.lstrip().startswith("*"):
                continue
            if s.lstrip().startswith("+") and out:
                out[-1] += " " + s.lstrip()[1:]
            else:
                out.append(s.strip())
    return [s.lower() for s in out]


def subckts(*paths):
    """name -> (ports, [instance lines]) of every .subckt in the files."""
    subs, cur = {}, None
    for p in paths:
        for s in lines_of(p):
            w = s.split()
            if w[0] == ".subckt":
                cur = w[1]
                subs[cur] = ([t for t in w[2:] if "=" not in t], [])
            elif w[0] == ".ends":
                cur = None
            elif cur and w[0][0] in "xcr":
                subs[cur][1].append(w)
    return subs


def leaves(subs, name, path, nets):
    """(instance path, model, [nets], {parameter: text}) of every leaf instance below subckt `name` at
    `path`; `nets` maps the subckt's ports to node names. Inner nets are named path.net, as ngspice
    names them."""
    ports, body = subs[name]
    local = dict(zip(ports, nets))
    node = lambda n: "0" if n in ("0", "gnd") else local.get(n, f"{path}.{n}")
    out = []
    for w in body:
        if w[0][0] != "x":
            continue
        args = [t for t in w[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in w[1:] if "=" in t)
        model, conn = args[-1], [node(n) for n in args[:-1]]
        if model in subs:
            out += leaves(subs, model, f"{path}.{w[0]}", conn)
        else:
            out.append((f"{path}.{w[0]}", model, conn, params))
    return out


def names(netlist):
    """holdcap and terms from the netlist and amalf_ana's schematic."""
    subs = subckts(netlist, os.path.join(ROOT, "cells", "amalf_ana.spice"))
    if "amalf_core" not in subs:
        raise BenchError(f"{netlist}: no amalf_core")
    devs = leaves(subs, "amalf_ana", "xana", [f"top.{p}" for p in subs["amalf_ana"][0]])
    caps = [d for d in devs if d[1] == "cap_cmim" and set(d[2]) == {"xana.xcore.x", "top.vin"}]
    if len(caps) != 1:
        raise BenchError(f"{len(caps)} capacitors between X and VIN, one expected")
    terms = []
    for inst, model, conn, _ in devs:
        if model in MOS:
            for role, n in zip(MOS[model], conn):
                if n in HELD:
                    terms.append(f"@n.{inst}.n{model}{TERM[role]}")
    if not terms:
        raise BenchError("no device terminal on the held nodes")
    return caps[0][0], terms


def inline_script(path, indent):
    """The lines of an ngspice control script (its first line '*ng_script'), indented, with the
    scripts that it sources in place."""
    with open(path) as f:
        text = f.read().splitlines()
    if not text or text[0].strip() != "*ng_script":
        raise BenchError(f"{path}: not an ngspice script (no '*ng_script' first line)")
    out = []
    for ln in text[1:]:
        m = re.match(r"(\s*)source\s+(\S+)\s*$", ln.replace("$ROOT", ROOT))
        if m:
            out += inline_script(m.group(2), indent + m.group(1))
        else:
            out.append(f"{indent}{ln}\n" if ln.strip() else "\n")
    return out


def run_deck(deck, netlist, header, rundir, first_hold=False, sets=None, writes=None, check_log=True):
    """Write the run copy of deck in rundir and run it; sets: more control variables (name -> text);
    writes: more vectors for the deck's 'write FILE' lines (FILE -> vectors); check_log False leaves the log to a
    script that judges the deck's attempts."""
    holdcap, terms = names(netlist)
    held = {c.lower() for c in re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), re.M | re.I)}
    body = []
    found = set()
    skipping = cut = False
    with open(deck) as f:
        title = f.readline()
        for s in f:
            if first_hold and s.startswith(FIRST_HOLD_END):
                skipping = cut = True
            if skipping and s.strip().lower() == ".endc":
                skipping = False
            if skipping:
                continue
            m = re.match(r"(\s*)source\s+(\S+)\s*$", s.replace("$ROOT", ROOT))
            if m:
                body += inline_script(m.group(2), m.group(1))
                continue
            m = re.match(r"\s*\.include\s+(\S+)", s, re.I)
            if m:
                inc = m.group(1)
                if os.path.basename(inc).lower().removesuffix(".spice") in held:
                    continue
                s = f".include {os.path.join(ROOT, inc)}\n"
            w = s.split()
            if writes and len(w) > 1 and w[0] == "write" and w[1] in writes:
                s = s.rstrip("\n") + " " + " ".join(writes[w[1]]) + "\n"
                found.add(w[1])
            body.append(s.replace("$ROOT", ROOT))
    if writes and set(writes) - found:
        raise BenchError(f"{deck}: no line 'write {sorted(set(writes) - found)[0]}' to add vectors to")
    if first_hold and (skipping or not cut):
        raise BenchError(f"{deck}: no line '{FIRST_HOLD_END}' followed by .endc, for --first-hold")
    with open(os.path.join(rundir, "run.sp"), "w") as f:
        f.write(title)
        f.write(f".include {header}\n.include {netlist}\n")
        f.write(".control\n")
        f.write(f"set holdcap = {holdcap}\n")
        f.write("set terms = ( " + "\n+ ".join(terms) + " )\n")
        for k, v in (sets or {}).items():
            f.write(f"set {k} = {v}\n")
        f.write(".endc\n")
        f.writelines(body)
    log = os.path.join(rundir, "run.log")
    with open(log, "w") as f:
        # stdout line-buffered: ngspice's echo lines and its notes on stderr then reach the log in
        # the order they were made, which a log read state by state needs
        rc = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=rundir, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    for s in text.splitlines():
        m = FIGURE.match(s)
        if m:
            print(f"{m.group(1)} = {m.group(2)}")
    if rc:
        raise BenchError(f"ngspice exited with {rc}; see {log}")
    if check_log:
        rawfile.check_log(log, ERRORS)
    print(f"held_terms = {len(terms)}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--post", action="append", default=[])
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--first-hold", action="store_true", help="trim and first hold only (hold.sp)")
    mode.add_argument("--retries", action="store_true",
                      help="the deck retries failed ops; its log is judged by the --post script")
    a = ap.parse_args(argv)
    if a.retries and not a.post:
        raise BenchError("--retries needs a --post script that judges the log")
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("NETLIST", "HEADER", "DIR")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError("not run by signoff: no " + ", ".join(f"$SIGNOFF_{k}" for k in missing))
    run_deck(os.path.join(ROOT, a.deck), env["NETLIST"], env["HEADER"], env["DIR"], a.first_hold,
             check_log=not a.retries)
    for cmd in a.post:
        r = subprocess.run(cmd, shell=True, cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(r.stdout)
        sys.stderr.write(r.stderr)
        if r.returncode:
            raise BenchError(f"post '{cmd.split()[1] if len(cmd.split()) > 1 else cmd}' exited with {r.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawError, OSError) as e:
        print(f"bench: {e}", file=sys.stderr)
        sys.exit(1)
