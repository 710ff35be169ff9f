"""Coupling from the EA outputs to the held nodes in an extracted core: python3 layout/coupling.py [FILE]
Reads the coupling capacitors (two nets and a value) of an extracted netlist, by default
build/extracted/amalf_core.spice (from `signoff extract signoff/amalf_core.toml amalf_core`), and
prints the sum between each EA output net and each held net, in aF, and the largest. Exits 1 if
one passes MAX_AF, if a net is missing from the netlist, or if the netlist holds no capacitor."""
# Why: the regulation loops are broken for the loop bench between EO1 (EO2) and EO1R (EO2R). A
# capacitance from EO1 straight to X bypasses that break; with a DC loop gain near 3e5 and 5 pF on X,
# any coupling above 5 pF / 3e5 = 17 aF is a local loop of gain above 1.
import os
import sys

MAX_AF = 3.0
OUTPUTS = ("EO1", "EO2")
HELD = ("X", "Y")       # joined by S3 in hold
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    t = text.lower()
    if t[-1] in scale:
        return float(t[:-1]) * scale[t[-1]]
    return float(t)


def read(path):
    """Capacitors (net, net, F) and every net named on a device line, names upper-cased (Magic
    writes inner nets in lower case)."""
    caps, nets = [], set()
    for line in open(path):
        tok = line.split()
        if not tok or tok[0].startswith(("*", "+", ".")):
            if tok and tok[0].lower() == ".subckt":
                nets.update(n.upper() for n in tok[2:])
            continue
        if tok[0][0] in "Cc" and len(tok) >= 4 and "=" not in tok[3]:
            caps.append((tok[1].upper(), tok[2].upper(), value(tok[3])))
        nodes = [t for t in tok[1:] if "=" not in t]
        nets.update(n.upper() for n in nodes[:-1])
    return caps, nets


def couplings(caps):
    c = {(o, h): 0.0 for o in OUTPUTS for h in HELD}
    for a, b, v in caps:
        for o, h in ((a, b), (b, a)):
            if (o, h) in c:
                c[(o, h)] += v
    return c


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "extracted", "amalf_core.spice")
    if not os.path.exists(path):
        print("no extracted netlist %s: run signoff extract signoff/amalf_core.toml amalf_core" % path)
        return 1
    caps, nets = read(path)
    missing = [n for n in OUTPUTS + HELD if n not in nets]
    if not caps or missing:
        print("cannot judge %s: %s" % (path, "nets missing: " + " ".join(missing) if missing else "no capacitors"))
        return 1
    c = couplings(caps)
    for (o, h), v in sorted(c.items()):
        print("%s_%s_aF = %.2f" % (o, h, v * 1e18))
    worst = max(c.values()) * 1e18
    print("worst_aF = %.2f" % worst)
    if worst > MAX_AF:
        print("EA output to held node coupling above %g aF" % MAX_AF)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
