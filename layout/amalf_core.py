"""amalf_core drawn on IHP SG13G2: klayout -zz -r layout/amalf_core.py [-rd out=FILE.gds]."""
# The sampler with its 5 pF MIM, EA1 and EA2 (input pairs in common centroid, mirrors
# interdigitated) and both trim DACs (unit arrays with dummies), one GDS cell. Devices and sizes
# come from cells/*.spice; an ideal element there (none today) would not be drawn.
# Wiring: Metal1 stubs, Metal2 tracks in each row's channels, Metal3 spines on each block's right,
# Metal4 lines in a corridor between the upper blocks (sampler, EAs) and the lower ones (DACs);
# every port is labelled on its corridor line, but EO1 and EO2 (EA outputs, used by no other block)
# on their own spines, so that no EA output comes near the held nodes X and Y.
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import geom  # noqa: E402
import place  # noqa: E402
import spice  # noqa: E402
from geom import db  # noqa: E402
from place import PITCH  # noqa: E402

OUT = globals().get("out") or os.path.join(ROOT, "build", "gds", "amalf_core.gds")
CELLS = [os.path.join(ROOT, "cells", f) for f in
         ("amalf_core.spice", "amalf_sampler.spice", "amalf_ea.spice", "amalf_trimdac.spice")]
DAC_COLS = 16        # active columns of a DAC's unit array
LOCAL = ("EO1", "EO2")   # EA outputs: ports labelled on their own spine, kept out of the corridor


def units_of(devs, parts=None):
    return place.split(devs, parts)


def sampler(ly, devs, outside):
    b = place.Block(ly, "smp")
    u = units_of(devs)
    P = lambda n: ("ptap", "VSS")
    b.row([P(0), u["xs2n"], u["xs3n"], u["xs5n"], u["xs6n"], u["xs7n"], P(0),
           u["xw1n"], u["xw2n"], u["xf1n"], u["xf2n"], P(0)])
    b.row([("ntap", "W1"), u["xs1"], u["xs3p"], u["xt1"],
           ("ntap", "W2"), u["xs4"], u["xt2"],
           ("ntap", "VDD"), u["xs2p"], u["xs5p"], u["xs6p"], u["xs7p"], u["xw1v"], u["xw1p"],
           u["xw2v"], u["xw2p"], u["xf1p"], u["xf2p"], ("ntap", "VDD")])
    cap = [d for d in devs if d.model == "cap_cmim"][0]
    b.mim(cap, 0.0, b.y + 2.0)
    b.finish(outside)
    return b


def ea(ly, name, devs, outside):
    b = place.Block(ly, name)
    u = units_of(devs, {"xm3": 2, "xm4": 2})
    pt = ("ptap", "VSS")
    tail = devs[[d.name for d in devs].index("xm1")].nets["b"]
    vdd = "VDD"
    # mirror load, interdigitated ABBA; a tie in the middle too (LU.b: no tied row beside it)
    b.row([pt, u["xm3.0"], u["xm4.0"], pt, u["xm4.1"], u["xm3.1"], pt])
    # input pair: two rows, cross-coupled common centroid (ABBAABBA over BAABBAAB)
    a = ["xm1.%d" % i for i in range(8)]
    c = ["xm2.%d" % i for i in range(8)]
    b.row([("ntap", tail)] + [u[n] for n in (a[0], c[0], c[1], a[1], a[2], c[2], c[3], a[3])] + [("ntap", tail)])
    b.row([("ntap", tail)] + [u[n] for n in (c[4], a[4], a[5], c[5], c[6], a[6], a[7], c[7])] + [("ntap", tail)])
    # second stage, Cc switches, nulling resistor: above the pair, so that OUT stays above INP
    rz = [d for d in devs if d.model == "rhigh"][0]
    b.row([pt, u["xm6"], u["xmsw"], u["xmpd"], pt, ("res", rz)])
    # bias mirror: tail (x2) and second-stage load (x4) around the diode
    b.row([("ntap", vdd), u["xm7.0"], u["xm5.0"], u["xm7.1"], u["xmb"], u["xm7.2"], u["xm5.1"],
           u["xm7.3"], ("ntap", vdd)])
    # Cc on the block's right, under its tabs' reach: its OUT plate keeps away from the sampler's
    # X spine, which runs up the left side beside this block
    cc = [d for d in devs if d.model == "cap_cmim"][0]
    b.mim(cc, b.xmax - cc.um("w") - 5.2, b.y + 2.0)
    # spines: the nets of the pair rows, then INP between VSS and a VSS shield (down to its
    # corridor line), then the nets of the rows above, so that INP's tracks cross only the pair's
    # own spines and OUT's spine (which stays above the pair) lies farthest from INP's
    n = {d.name: d.nets for d in devs}
    inp = n["xm1"]["g"]
    b.finish(outside, order=(n["xm2"]["g"], n["xm1"]["d"], n["xm2"]["d"], tail, "VSS", inp, ("shield", "VSS", inp),
                             vdd, n["xmpd"]["g"], n["xmsw"]["g"], n["xmb"]["g"], n["xm6"]["d"], n["xcc"]["plus"]))
    return b


def centroid_order(groups, rows, cols):
    """Slots of a rows x cols array in row-major order, filled so that every group is made of
    point-symmetric pairs about the array's centre (its centroid is the centre), the pairs dealt
    from the centre outwards in proportion to each group's size; a group of odd size leaves one
    unit, and those singles share the innermost pairs (an odd one out takes the outermost pair,
    at a row's end, beside a dummy). Slots left over (outermost) are dummies."""
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    pairs = []
    for r in range(rows):
        for c in range(cols):
            m = (rows - 1 - r, cols - 1 - c)
            if (r, c) < m:
                pairs.append(((r, c), m))
    pairs.sort(key=lambda p: ((p[0][0] - cr) ** 2 + (p[0][1] - cc) ** 2, p[0]))
    singles = [g[-1] for g in groups if len(g) % 2]
    rest = [list(g[:len(g) - len(g) % 2]) for g in groups]
    slot = {}
    k = 0
    last = len(pairs)
    if len(singles) % 2:    # a lone single takes the outermost pair, its partner a dummy (row ends)
        last -= 1
        slot[pairs[last][0]], slot[pairs[last][1]] = singles.pop(), None
    while singles:
        slot[pairs[k][0]], slot[pairs[k][1]] = singles.pop(0), singles.pop(0)
        k += 1
    if k + sum(len(g) // 2 for g in rest) > last:
        raise ValueError("%d units do not fit a %d x %d array" % (sum(map(len, groups)), rows, cols))
    npairs = sum(len(g) // 2 for g in rest)
    share = [len(g) / 2 / npairs for g in rest]
    given = [0] * len(rest)
    for step in range(npairs):
        gi = max(range(len(rest)), key=lambda i: (share[i] * (step + 1) - given[i]) if rest[i] else -1e9)
        g = rest[gi]
        slot[pairs[k][0]], slot[pairs[k][1]] = g.pop(0), g.pop(0)
        given[gi] += 1
        k += 1
    return [slot.get((r, c)) for r in range(rows) for c in range(cols)]


def dac(ly, name, devs, outside):
    b = place.Block(ly, name)
    u = units_of(devs)
    ref = [d for d in devs if d.nets["g"] == d.nets["d"]][0]      # a diode unit sets the unit size
    iref, vdd = ref.nets["g"], ref.nets["s"]
    unit = [x for x in u.values() if x.nets["g"] == iref and x.nets["s"] == vdd
            and abs(x.w - ref.um("w")) < 1e-6 and abs(x.l - ref.um("l")) < 1e-6]
    others = [x for x in u.values() if x not in unit]
    # switches and anything else in one row under the array, in netlist order
    b.row([("ntap", vdd)] + others + [("ntap", vdd)])
    groups = {}
    for x in unit:
        groups.setdefault(x.nets["d"], []).append(x)
    glist = sorted(groups.values(), key=len)
    rows = -(-len(unit) // DAC_COLS)
    order = centroid_order(glist, rows, DAC_COLS)
    b.y += 1.0
    b.array(unit, iref, vdd, DAC_COLS, order)
    b.finish(outside)
    b.order = order
    return b


def build():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    subs = spice.read(*CELLS)
    core, blocks, ideal = spice.flatten_core(subs)
    ports = list(core.ports)
    use = {}
    for bname, devs in blocks.items():
        for d in devs:
            for n in d.nets.values():
                use.setdefault(n, set()).add(bname)
    shared = {n for n, s in use.items() if len(s) > 1 or n in ports}
    for n in LOCAL:
        if use.get(n) is None or len(use[n]) != 1:
            raise RuntimeError("local port %s must belong to one block" % n)
    corridor_nets = shared - set(LOCAL)

    top = ly.create_cell("amalf_core")
    made = {
        "xsmp": sampler(ly, blocks["xsmp"], shared),
        "xea1": ea(ly, "ea1", blocks["xea1"], shared),
        "xea2": ea(ly, "ea2", blocks["xea2"], shared),
        "xdac1": dac(ly, "dac1", blocks["xdac1"], shared),
        "xdac2": dac(ly, "dac2", blocks["xdac2"], shared),
    }
    upper = ["xsmp", "xea1", "xea2"]
    lower = ["xdac1", "xdac2"]
    # x placement: each strip from x = 0, 4 um apart
    # (a lower block slides right until its spines miss the upper blocks' spines)
    pos = {}
    zones = []
    for strip in (upper, lower):
        x = 0.0
        for k in strip:
            z0, z1 = min(made[k].spines.values()), max(made[k].spines.values())
            if strip is lower:
                while any(x + z0 < b + 1.0 and a < x + z1 + 1.0 for a, b in zones):
                    x += 1.0
            pos[k] = [x, 0.0]
            if strip is upper:
                zones.append((x + z0, x + z1))
            x += made[k].width + 4.0
    # corridor lines: one Metal4 line per shared net, packed by the left-edge rule
    reach = {}
    for k, bl in made.items():
        for n, xs in bl.spines.items():
            if n in corridor_nets:
                xa = pos[k][0] + xs
                lo, hi = reach.get(n, (xa, xa))
                reach[n] = (min(lo, xa), max(hi, xa))
    unused = [n for n in ports if n not in reach and n not in LOCAL]
    for n in unused:        # a port that no device uses (P1): a labelled stub on the corridor
        reach[n] = (0.0, 0.0)
    lines = []          # per line: right end of what it holds
    line_of = {}
    for n in sorted(reach, key=lambda n: (reach[n][0], n)):
        lo, hi = reach[n]
        lo -= 3.0       # room for the label at the left end
        for i, end in enumerate(lines):
            if end + 1.0 < lo:
                lines[i] = hi
                line_of[n] = i
                break
        else:
            lines.append(hi)
            line_of[n] = len(lines) - 1
    corridor = 2.0 + PITCH * (len(lines) - 1) + 2.0
    ytop_lower = max(made[k].y for k in lower)
    y_lo = ytop_lower + 1.0           # lowest corridor line
    for k in lower:
        pos[k][1] = ytop_lower - made[k].y
    y_up = y_lo + PITCH * (len(lines) - 1) + 3.0
    for k in upper:
        pos[k][1] = y_up - 0.0
    cv = geom.Canvas(ly, top)
    for k, bl in made.items():
        top.insert(db.DCellInstArray(bl.cell.cell_index(), db.DTrans(db.DVector(*pos[k]))))
    ly_of = lambda n: y_lo + PITCH * line_of[n]
    segs = []
    ends = {}
    for k, bl in made.items():
        ox, oy = pos[k]
        for n, xs in bl.spines.items():
            lo, hi = bl.span[n]
            lo, hi = lo + oy, hi + oy
            if n in corridor_nets:
                yl = ly_of(n)
                lo, hi = min(lo, yl), max(hi, yl)
                cv.via("Metal3", ox + xs, yl)
            cv.vwire("Metal3", ox + xs, lo, hi)
            segs.append((ox + xs, lo, hi, n))
            if n in LOCAL:
                cv.label("Metal3", n, ox + xs, hi, port=True)
            ends[(k, n)] = (lo, hi)
    for k, bl in made.items():          # shields: beside their net's spine, over its whole length
        ox, oy = pos[k]
        for n, xs, yt, beside in bl.shields:
            lo, hi = ends[(k, beside)]
            lo, hi = min(lo, yt + oy), max(hi, yt + oy)
            cv.vwire("Metal3", ox + xs, lo, hi)
            segs.append((ox + xs, lo, hi, n))
    for n, i in line_of.items():
        lo, hi = reach[n]
        y = ly_of(n)
        cv.hwire("Metal4", lo - 3.0, hi, y)
        cv.label("Metal4", n, lo - 2.8, y, port=n in ports)
    # inner nets of the core (X, A, B, W1, ...) labelled too, as text, for probes of the extracted core
    inner = sorted({n for n in use if "/" not in n and n not in ports and n not in line_of})
    for n in inner:
        for k, bl in made.items():
            at = bl.anchor(n)
            if at:
                cv.label(at[0], n, pos[k][0] + at[1], pos[k][1] + at[2], port=False)
                break
        else:
            raise RuntimeError("inner net %s has no metal to label" % n)
    # no two spines of different nets may meet
    segs.sort()
    for i, a in enumerate(segs):
        for bb in segs[i + 1:]:
            if bb[0] - a[0] > PITCH - 1e-6:
                break
            if a[3] != bb[3] and a[1] < bb[2] + 0.5 and bb[1] < a[2] + 0.5:
                raise RuntimeError("spines %s and %s meet at x = %.2f" % (a[3], bb[3], a[0]))
    top.flatten(1, True)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(OUT, opt)
    bb = top.dbbox()
    rep = os.path.splitext(OUT)[0] + ".txt"
    with open(rep, "w") as f:
        f.write("# amalf_core layout summary (written by layout/amalf_core.py)\n")
        f.write("width_um = %.2f\nheight_um = %.2f\narea_um2 = %.0f\n" % (bb.width(), bb.height(), bb.width() * bb.height()))
        f.write("corridor_lines = %d\n" % len(lines))
        f.write("ports used by no device (a labelled stub only): %s\n" % " ".join(unused))
        for k, bl in made.items():
            f.write("block %s at (%.2f, %.2f) size %.2f x %.2f, %d placed\n" % (k, pos[k][0], pos[k][1], bl.width, bl.y, len(bl.placed)))
        f.write("not drawn (ideal elements): %s\n" % " ".join("%s/%s" % (b, e.name) for b, e in ideal))
        for k in lower:
            bl = made[k]
            key = {}
            f.write("%s unit array (rows top to bottom; . dummy):\n" % k)
            for r in reversed(range(len(bl.order) // DAC_COLS)):
                cells = bl.order[r * DAC_COLS:(r + 1) * DAC_COLS]
                f.write("  " + " ".join(key.setdefault(u.nets["d"], chr(ord("a") + len(key))) if u else "."
                                        for u in cells) + "\n")
            f.write("  key: %s\n" % ", ".join("%s %s" % (v, n) for n, v in key.items()))
    print("wrote %s: %.1f x %.1f um" % (OUT, bb.width(), bb.height()))


build()
