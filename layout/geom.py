"""Layers, rectangles, vias, taps and labels on IHP SG13G2, for the core script and the rules script."""
try:
    import pya as db
except ImportError:
    import klayout.db as db

GRID = 0.005  # um, the kit's manufacturing grid

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# sizes used by the drawing functions (um)
CONT = 0.16        # Cnt.a
VIA = 0.19         # V1.a .. V4.a
PAD = 0.38         # via landing, both metals: 0.19 + 2 x 0.095 (>= endcap 0.05), area 0.144 (M2.d)
WIRE = 0.30        # Metal2..Metal4 wires: under 0.39, so the wide-metal rule M2.e never applies
STUB = 0.24        # Metal1 stubs: under 0.3 (M1.e)


def snap(v):
    return round(v / GRID) * GRID


class Canvas:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.idx = {}

    def layer(self, name, datatype=None):
        ln, dt = LAYERS[name]
        if datatype is not None:
            dt = datatype
        key = (ln, dt)
        if key not in self.idx:
            self.idx[key] = self.ly.layer(ln, dt)
        return self.idx[key]

    def box(self, name, x1, y1, x2, y2, datatype=None):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        b = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        if b.width() <= 0 or b.height() <= 0:
            raise ValueError("empty box on %s: %s" % (name, b))
        self.cell.shapes(self.layer(name, datatype)).insert(b)
        return b

    def cbox(self, name, cx, cy, w, h):
        return self.box(name, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def hwire(self, metal, x1, x2, y, w=WIRE):
        x1, x2 = sorted((x1, x2))
        return self.box(metal, x1 - w / 2, y - w / 2, x2 + w / 2, y + w / 2)

    def vwire(self, metal, x, y1, y2, w=WIRE):
        y1, y2 = sorted((y1, y2))
        return self.box(metal, x - w / 2, y1 - w / 2, x + w / 2, y2 + w / 2)

    def via(self, lower, x, y):
        """One via from metal `lower` to the next metal up, with landing pads on both."""
        up = METALS[METALS.index(lower) + 1]
        self.cbox(VIAS[lower], x, y, VIA, VIA)
        self.cbox(lower, x, y, PAD, PAD)
        self.cbox(up, x, y, PAD, PAD)

    def stack(self, lower, upper, x, y):
        """Vias from metal `lower` up to metal `upper` at one point."""
        i, j = METALS.index(lower), METALS.index(upper)
        for k in range(i, j):
            self.via(METALS[k], x, y)

    def contacts(self, x1, y1, x2, y2, pitch=0.36):
        """A row or array of contacts centred in a box (Cnt.a 0.16, Cnt.b 0.18)."""
        nx = max(1, int((x2 - x1 - CONT) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - CONT) / pitch + 1e-6) + 1)
        ox = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        oy = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.cbox("Cont", ox + i * pitch, oy + j * pitch, CONT, CONT)

    def tap(self, kind, x1, y1, x2, y2):
        """A well tie ('n', n+ Activ, to be drawn inside an NWell) or a substrate tie ('p', p+ Activ
        in pSD). Activ with contacts at most 0.36 apart (LU.c, LU.d: 6 um) and Metal1 over them."""
        self.box("Activ", x1, y1, x2, y2)
        if kind == "p":
            self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def label(self, metal, name, x, y, port=True):
        """A net name on metal: text on the pin purpose (port) or the text purpose (inner net)."""
        dt = 2 if port else 25
        self.cell.shapes(self.layer(metal, dt)).insert(db.DText(name, db.DTrans(snap(x), snap(y))))
        if port:
            self.box(metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=2)
