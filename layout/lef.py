"""amalf_core's LEF from its GDS: klayout -zz -r layout/lef.py [-rd gds=FILE.gds] [-rd out=FILE.lef]."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import spice  # noqa: E402
from geom import LAYERS, METALS, db  # noqa: E402

GDS = globals().get("gds") or os.path.join(ROOT, "build", "gds", "amalf_core.gds")
OUT = globals().get("out") or os.path.join(ROOT, "build", "lef", "amalf_core.lef")
CELL = "amalf_core"
MARGIN = 1.0        # um of channel on each side of a pin, on the metals above it

SUPPLY = {"VDD": "POWER", "VSS": "GROUND"}
ANALOG = {"VIN": "INPUT", "VREF": "INPUT", "Y": "OUTPUT", "EO1": "OUTPUT", "EO2": "OUTPUT", "EO1R": "INPUT",
          "EO2R": "INPUT", "IB1": "INOUT", "IB2": "INOUT", "IREF1": "INOUT", "IREF2": "INOUT"}


def rects(region):
    out = set()
    for p in region.each():
        if not p.is_box():
            raise RuntimeError("not a rectangle: %s" % p)
        out.add(p.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def pieces(region):
    return region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)


def channel(pin, outline, grow):
    if pin.width() >= pin.height():
        return db.Box(outline.left, pin.bottom - grow, outline.right, pin.top + grow)
    return db.Box(pin.left - grow, pin.bottom - grow, pin.right + grow, outline.top)


def um(v):
    return "%.3f" % (v / 1000.0)


def rect_line(box):
    return "        RECT %s %s %s %s ;" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


def build():
    ly = db.Layout()
    ly.read(GDS)
    top = ly.cell(CELL)
    if top is None:
        raise RuntimeError("%s: no cell %s" % (GDS, CELL))
    ports = spice.read(os.path.join(ROOT, "cells", "amalf_core.spice"))[CELL].ports
    outline = top.bbox()

    drawn, boxes = {}, {}
    for m in METALS:
        index = ly.find_layer(*LAYERS[m])
        boxes[m] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        boxes[m].merged_semantics = False
        drawn[m] = boxes[m].merged()
    used = [m for m in METALS if not drawn[m].is_empty()]

    # pins: the labelled piece of metal, on the label's own layer
    pins = {}
    for m in used:
        index = ly.find_layer(LAYERS[m][0], 2)
        if index is None:
            continue
        it = top.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                name = shape.text_string
                at = it.trans() * shape.text_pos
                probe = db.Region(db.Box(at, at).enlarged(1, 1))
                piece = drawn[m].interacting(probe)
                if piece.is_empty():
                    raise RuntimeError("label %s on %s lies on no metal" % (name, m))
                if name in pins:
                    raise RuntimeError("port %s is labelled twice" % name)
                pins[name] = (m, piece, boxes[m].interacting(piece))
            it.next()
    missing = [p for p in ports if p not in pins]
    extra = [p for p in pins if p not in ports]
    if missing or extra:
        raise RuntimeError("labels against ports: missing %s, not a port %s" % (missing, extra))
    for a in pins:
        for b in pins:
            if a < b and pins[a][0] == pins[b][0] and not (pins[a][1] & pins[b][1]).is_empty():
                raise RuntimeError("ports %s and %s share a piece of %s" % (a, b, pins[a][0]))

    # obstructions
    # Every metal used is blocked over the whole outline, but for the pins and, on the metals above
    # a pin, a channel to it in which only drawn metal is blocked. The channel runs on to the core's
    # edge (along the corridor for a line, up to the top for a spine), because a window over the pin
    # alone would be an island that no router can enter.
    grow = int(round(MARGIN * 1000))
    obs = {}
    for m in used:
        window = db.Region()
        for layer, piece, _ in pins.values():
            if METALS.index(layer) < METALS.index(m):
                window.insert(channel(piece.bbox(), outline, grow))
        own = sum((piece for layer, piece, _ in pins.values() if layer == m), db.Region())
        obs[m] = ((db.Region(outline) - window) + drawn[m]) - own

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO %s" % CELL,
             "  CLASS BLOCK ;",
             "  FOREIGN %s ;" % CELL,
             "  ORIGIN %s %s ;" % (um(-outline.left), um(-outline.bottom)),
             "  SIZE %s BY %s ;" % (um(outline.width()), um(outline.height()))]
    for name in ports:
        m, _, shapes = pins[name]
        if name in SUPPLY:
            direction, use = "INOUT", SUPPLY[name]
        elif name in ANALOG:
            direction, use = ANALOG[name], "ANALOG"
        else:
            direction, use = "INPUT", "SIGNAL"
        lines += ["  PIN %s" % name, "    DIRECTION %s ;" % direction, "    USE %s ;" % use,
                  "    PORT", "      LAYER %s ;" % m]
        lines += [rect_line(b) for b in rects(shapes)]
        lines += ["    END", "  END %s" % name]
    lines.append("  OBS")
    for m in used:
        lines.append("      LAYER %s ;" % m)
        lines += [rect_line(b) for b in rects(pieces(obs[m]))]
    lines += ["  END", "END %s" % CELL, "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
    with open(OUT, "w") as f:
        f.write("\n".join(lines))
    print("wrote %s: %s x %s um, %d pins, obstructions on %s" % (
        OUT, um(outline.width()), um(outline.height()), len(ports), " ".join(used)))


build()
