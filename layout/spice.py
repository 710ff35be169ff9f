"""A small SPICE reader: subcircuits, their devices and sizes, for the layout and its LVS netlist."""
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """'2u' -> 2e-6; '0.45u' -> 4.5e-7; '8' -> 8.0"""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError("not a number: %r" % text)
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def logical_lines(path):
    """Lines with continuations joined, comments and inline '$' comments dropped."""
    out = []
    for raw in open(path):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


class Element:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def __repr__(self):
        return "%s %s %s %s" % (self.name, " ".join(self.nodes), self.model, self.params)


class Subckt:
    def __init__(self, name, ports):
        self.name, self.ports, self.elements = name, ports, []


def read(*paths):
    """All subcircuits in the files, by name."""
    subs = {}
    for path in paths:
        cur = None
        for line in logical_lines(path):
            tok = line.split()
            key = tok[0].lower()
            if key == ".subckt":
                cur = Subckt(tok[1], tok[2:])
                subs[tok[1]] = cur
            elif key == ".ends":
                cur = None
            elif cur is not None and not key.startswith("."):
                params = {}
                rest = []
                for t in tok[1:]:
                    if "=" in t:
                        k, v = t.split("=", 1)
                        params[k.lower()] = v
                    else:
                        rest.append(t)
                if key[0] in "xm":
                    cur.elements.append(Element(tok[0], rest[:-1], rest[-1], params))
                else:  # R, C, L, V ...: two nodes and a value
                    cur.elements.append(Element(tok[0], rest[:2], key[0], {"value": rest[2] if len(rest) > 2 else ""}))
    return subs


class Device:
    """One leaf device of the core, with its nets named at the core level ('X') or inside its
    block ('xea1/TAIL')."""

    def __init__(self, block, el, nets):
        self.block, self.name, self.model, self.params = block, el.name, el.model, el.params
        self.nets = nets

    def um(self, key):
        return value(self.params[key]) * 1e6

    def __repr__(self):
        return "%s/%s %s %s" % (self.block, self.name, self.model, self.nets)


MODELS = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"),
          "cap_cmim": ("plus", "minus"), "rhigh": ("1", "2", "b")}


def flatten_core(subs, top="amalf_core"):
    """Leaf devices of `top` by block instance (one level of blocks below it). Ideal elements (none
    today) are returned apart: they are not drawn."""
    core = subs[top]
    blocks, ideal = {}, []
    for inst in core.elements:
        sub = subs[inst.model]
        amap = dict(zip(sub.ports, inst.nodes))
        devs = []
        for el in sub.elements:
            nets = [amap.get(n, "%s/%s" % (inst.name, n)) for n in el.nodes]
            if el.model in MODELS:
                devs.append(Device(inst.name, el, dict(zip(MODELS[el.model], nets))))
            elif el.name[0].lower() in "crlvi":
                ideal.append((inst.name, el))
            else:
                raise ValueError("unknown device %s in %s" % (el, sub.name))
        blocks[inst.name] = devs
    return core, blocks, ideal
