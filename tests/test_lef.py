"""The core's LEF (layout/lef.py, make lef) against its GDS and schematic: size, origin and pins."""
import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import spice  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_python import klayout_python  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "amalf_core.gds")
LEF = os.path.join(ROOT, "build", "lef", "amalf_core.lef")

# the GDS's bounding box and port labels, read by KLayout apart from layout/lef.py
FACTS = r"""
import json, sys
sys.path.insert(0, sys.argv[2])
from geom import LAYERS, METALS, db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.cell("amalf_core")
b = top.dbbox()
labels = {}
for m in METALS:
    index = ly.find_layer(LAYERS[m][0], 2)
    if index is None:
        continue
    for s in top.shapes(index).each():
        if s.is_text():
            labels.setdefault(s.text_string, []).append([m, s.dtext.x, s.dtext.y])
print(json.dumps({"bbox": [b.left, b.bottom, b.right, b.top], "labels": labels}))
"""




def parse(text):
    """SIZE, ORIGIN and the pins' rectangles {pin: [(layer, x1, y1, x2, y2)]} of the one MACRO."""
    words = re.sub(r"#.*", " ", text).replace(";", " ; ").split()
    macro = {"size": None, "origin": (0.0, 0.0), "pins": {}}
    pin = layer = None
    k = 0
    while k < len(words):
        w = words[k]
        if w == "SIZE":
            macro["size"] = (float(words[k + 1]), float(words[k + 3]))
        elif w == "ORIGIN":
            macro["origin"] = (float(words[k + 1]), float(words[k + 2]))
        elif w == "PIN":
            pin = words[k + 1]
            macro["pins"].setdefault(pin, [])
        elif w == "OBS":
            pin = None
        elif w == "LAYER":
            layer = words[k + 1]
        elif w == "RECT" and pin:
            macro["pins"][pin].append((layer, *map(float, words[k + 1:k + 5])))
        k += 1
    return macro


def mismatches(macro, facts):
    faults = []
    x1, y1, x2, y2 = facts["bbox"]
    if macro["size"] is None or any(abs(a - b) > 1e-6 for a, b in zip(macro["size"], (x2 - x1, y2 - y1))):
        faults.append("SIZE %s, the layout is %.3f by %.3f" % (macro["size"], x2 - x1, y2 - y1))
    if any(abs(a - b) > 1e-6 for a, b in zip(macro["origin"], (-x1, -y1))):
        faults.append("ORIGIN %s, the layout's corner is at %.3f %.3f" % (macro["origin"], x1, y1))
    labels = facts["labels"]
    for name in sorted(set(labels) - set(macro["pins"])):
        faults.append("port label %s has no PIN" % name)
    for name in sorted(set(macro["pins"]) - set(labels)):
        faults.append("PIN %s has no port label" % name)
    for name in sorted(set(labels) & set(macro["pins"])):
        for layer, x, y in labels[name]:
            rects = macro["pins"][name]
            if not any(r[0] == layer and r[1] <= x <= r[3] and r[2] <= y <= r[4] for r in rects):
                faults.append("PIN %s does not cover its label on %s at %.3f %.3f" % (name, layer, x, y))
    return faults


@pytest.fixture(scope="module")
def built():
    r = subprocess.run(["make", "-s", "lef"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run([klayout_python(), "-c", FACTS, GDS, os.path.join(ROOT, "layout")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return open(LEF).read(), json.loads(r.stdout)


def test_lef_agrees_with_layout(built):
    text, facts = built
    assert mismatches(parse(text), facts) == []


def test_pins_are_the_schematic_ports(built):
    text, _ = built
    ports = spice.read(os.path.join(ROOT, "cells", "amalf_core.spice"))["amalf_core"].ports
    assert list(parse(text)["pins"]) == ports


def test_every_used_metal_obstructed(built):
    text, _ = built
    obs = text[text.index("\n  OBS"):]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert "LAYER %s ;" % layer in obs, layer


def drop_pin(text, name):
    return re.sub(r"(?s)\n  PIN %s\n.*?\n  END %s\n" % (name, name), "\n", text)


def move_pin(text, name, layer):
    return re.sub(r"(?s)(\n  PIN %s\n.*?LAYER )\S+" % name, r"\g<1>%s" % layer, text, count=1)


def shift_size(text):
    return re.sub(r"SIZE (\S+)", lambda m: "SIZE %.3f" % (float(m.group(1)) + 0.5), text)


PLANTED = {
    "size": (shift_size, "SIZE"),
    "origin": (lambda t: re.sub(r"ORIGIN \S+ \S+", "ORIGIN 0 0", t), "ORIGIN"),
    "pin_dropped": (lambda t: drop_pin(t, "VREF"), "port label VREF has no PIN"),
    "pin_renamed": (lambda t: t.replace("PIN IREF2\n", "PIN IREF3\n"), "PIN IREF3 has no port label"),
    "pin_layer": (lambda t: move_pin(t, "EO1", "Metal4"), "PIN EO1 does not cover its label"),
}


@pytest.mark.parametrize("plant", sorted(PLANTED))
def test_planted_mismatch_is_caught(built, plant):
    text, facts = built
    change, says = PLANTED[plant]
    planted = change(text)
    assert planted != text, "the plant changed nothing"
    faults = mismatches(parse(planted), facts)
    assert any(says in f for f in faults), faults
