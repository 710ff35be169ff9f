"""Drawing functions of the core: rows of devices with their Metal1 stubs, channels of Metal2 tracks,
unit arrays with dummies, MIM capacitors, and Metal3 spines that join a block's tracks.
Every device is an IHP PCell (SG13_dev) with one finger; a device of ng fingers or m copies is
drawn as that many one-finger instances, which LVS merges back in parallel."""
import math

from geom import db, Canvas, snap, PAD, STUB, WIRE

PITCH = 0.7         # track pitch, Metal2 and Metal3 and Metal4 (wire 0.30, space 0.40)
SD = 0.34           # PCell: Activ from its edge to the gate (contact row)
LIB = "SG13_dev"
PCELL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def fmt(um):
    return "%gu" % round(um, 4)


class Unit:
    """One drawn one-finger device: a part of a schematic device."""

    def __init__(self, dev, index, count, w):
        self.dev, self.index, self.count = dev, index, count
        self.name = dev.name if count == 1 else "%s.%d" % (dev.name, index)
        self.model = dev.model
        self.w, self.l = w, dev.um("l")
        self.nets = dev.nets
        self.lt = self.l + 2 * SD   # Activ length along x (R0)


def split(devices, parts=None):
    """One-finger units of each device: ng fingers x m copies x parts (interdigitation) units of
    w / (ng x parts) each."""
    parts = parts or {}
    units = {}
    for d in devices:
        if d.model not in PCELL:
            continue
        ng = int(float(d.params.get("ng", "1")))
        m = int(float(d.params.get("m", "1")))
        k = parts.get(d.name, 1)
        n = ng * m * k
        w = d.um("w") / (ng * k)
        if abs(w / 0.005 - round(w / 0.005)) > 1e-6 or w < 0.3:
            raise ValueError("%s: finger width %g um is off the 5 nm grid or under 0.3 um" % (d.name, w))
        for i in range(n):
            u = Unit(d, i, n, w)
            units[u.name] = u
    return units


class Block:
    """A block drawn in its own cell: rows from y = 0 upwards, spines on its right side."""

    def __init__(self, layout, name):
        self.ly = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.cv = Canvas(layout, self.cell)
        self.y = 0.0            # next row's lowest free y
        self.xmax = 0.0         # right edge of the drawn rows
        self.tracks = []        # [net, y, xmin, xmax] on Metal2
        self.m4 = []            # [net, y, xmin] on Metal4 (capacitor plates)
        self.spines = {}        # net -> x, once finished
        self.pcells = {}
        self.placed = []        # (unit name, x, y) for the report

    # --- PCells
    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            c = self.ly.create_cell(kind, LIB, {k: v for k, v in params.items()})
            if c is None:
                raise RuntimeError("PCell %s not found in %s" % (kind, LIB))
            self.pcells[key] = c
        return self.pcells[key]

    def put(self, cell, trans):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def mos(self, u, x, y, rot=False):
        """A one-finger MOS with its Activ's lower left corner at (x, y); rot: turned by 90 degrees
        (channel along y, source strip at the bottom, drain strip at the top)."""
        c = self.pcell(PCELL[u.model], w=fmt(u.w), l=fmt(u.l), ng="1")
        act = db.Region(c.begin_shapes_rec(self.ly.layer(1, 0))).bbox().to_dtype(self.ly.dbu)
        if abs(act.left) > 1e-6 or abs(act.bottom) > 1e-6 or abs(act.width() - u.lt) > 1e-6 \
                or abs(act.height() - u.w) > 1e-6:
            raise RuntimeError("%s: PCell Activ %s, expected %g x %g" % (u.name, act, u.lt, u.w))
        if rot:
            self.put(c, db.DTrans(db.DTrans.R90, db.DVector(snap(x + u.w), snap(y))))
        else:
            self.put(c, db.DTrans(db.DVector(snap(x), snap(y))))
        self.placed.append((u.name, x, y))

    # --- tracks and stubs
    def track(self, net, y, x):
        for t in self.tracks:
            if t[0] == net and abs(t[1] - y) < 1e-6:
                t[2], t[3] = min(t[2], x), max(t[3], x)
                return
        self.tracks.append([net, y, x, x])

    def stub(self, net, x, y0, y1):
        """Metal1 from (x, y0) to a Metal2 track of `net` at y1, with its via."""
        self.cv.vwire("Metal1", x, y0, y1, STUB)
        self.cv.via("Metal1", x, y1)
        self.track(net, y1, x)

    # --- a row of one-finger devices, taps and resistors
    def row(self, slots, gap_above=0.0):
        """slots: unit objects, ('ntap', net), ('ptap', net), ('res', device) or ('gap', um).
        Sources and drains (and taps, resistor ends) go up to the row's upper channel, gates down
        to its lower channel, each net on its own Metal2 track."""
        items = []   # (kind, obj, x, width, height, well)
        x = 0.0
        prev = None
        for s in slots:
            if isinstance(s, tuple) and s[0] == "gap":
                x += s[1]
                continue
            if isinstance(s, Unit):
                kind = "p" if s.model == "sg13_hv_pmos" else "n"
                well = s.nets["b"] if kind == "p" else None
                w, h = s.lt, s.w
            elif s[0] == "ntap":
                kind, well, w, h = "nt", s[1], 0.6, None
            elif s[0] == "ptap":
                kind, well, w, h = "pt", None, 0.8, None
            elif s[0] == "res":
                kind, well = "r", None
                w, h = s[1].um("l") + 1.22, 0.5
            else:
                raise ValueError(s)
            if prev is not None:
                x += self.gap(prev, (kind, well))
            items.append([kind, s, x, w, h, well])
            x += w
            prev = (kind, well)
        hmax = max(i[4] for i in items if i[4] is not None and i[0] in "pn")
        for i in items:
            if i[4] is None:
                i[4] = max(0.6, min(hmax, 2.0))
        # nets of the two channels, in order of appearance
        up, down = [], []
        for kind, s, *_ in items:
            if kind in "pn":
                for n in (s.nets["s"], s.nets["d"]):
                    if n not in up:
                        up.append(n)
                if s.nets["g"] not in down:
                    down.append(s.nets["g"])
            elif kind in ("nt", "pt"):
                if s[1] not in up:
                    up.append(s[1])
            elif kind == "r":
                for n in (s[1].nets["1"], s[1].nets["2"]):
                    if n not in up:
                        up.append(n)
        y0 = self.y + gap_above + (1.0 + PITCH * (len(down) - 1) if down else 0.0) + 1.0
        if self.y > 0:
            y0 = max(y0, self.y + gap_above + 1.9)
        gy = {n: y0 - 1.0 - PITCH * k for k, n in enumerate(down)}
        uy = {n: y0 + hmax + 1.0 + PITCH * k for k, n in enumerate(up)}
        cv = self.cv
        for kind, s, x, w, h, well in items:
            if kind in "pn":
                self.mos(s, x, y0)
                gx = x + SD + s.l / 2
                cv.box("GatPoly", x + SD, y0 - 0.40, x + SD + s.l, y0 - 0.17)
                cv.cbox("Cont", gx, y0 - 0.25, 0.16, 0.16)
                cv.box("Metal1", gx - 0.12, y0 - 0.38, gx + 0.12, y0 - 0.12)
                self.stub(s.nets["g"], gx, y0 - 0.25, gy[s.nets["g"]])
                self.stub(s.nets["s"], x + 0.15, y0 + h - 0.1, uy[s.nets["s"]])
                self.stub(s.nets["d"], x + s.lt - 0.15, y0 + h - 0.1, uy[s.nets["d"]])
            elif kind in ("nt", "pt"):
                cv.tap("n" if kind == "nt" else "p", x, y0, x + w, y0 + h)
                self.stub(s[1], x + w / 2, y0 + h - 0.1, uy[s[1]])
            elif kind == "r":
                d = s[1]
                l = d.um("l")
                c = self.pcell("rhigh", w=fmt(d.um("w")), l=fmt(l), b="0")
                self.put(c, db.DTrans(db.DTrans.R90, db.DVector(snap(x + l + 0.61), snap(y0))))
                self.placed.append((d.name, x, y0))
                # R0 pads at y = -0.28 (terminal 1) and l + 0.28 (terminal 2); turned: x = l + 0.89, 0.33
                self.stub(d.nets["1"], x + l + 0.89, y0 + 0.25, uy[d.nets["1"]])
                self.stub(d.nets["2"], x + 0.33, y0 + 0.25, uy[d.nets["2"]])
        # wells, p+ implant, thick gate oxide
        groups = []
        for it in items:
            if it[5] is not None and groups and groups[-1][0] == it[5] and groups[-1][-1] is items[items.index(it) - 1]:
                groups[-1].append(it)
            elif it[5] is not None:
                groups.append([it[5], it])
        for g in groups:
            its = g[1:]
            hm = max(i[4] for i in its)
            cv.box("NWell", its[0][2] - 0.62, y0 - 0.62, its[-1][2] + its[-1][3] + 0.62, y0 + hm + 0.62)
        run = []
        for it in items + [None]:
            if it is not None and it[0] == "p" and (not run or run[-1] is items[items.index(it) - 1]):
                run.append(it)
                continue
            if run:
                hm = max(i[4] for i in run)
                cv.box("pSD", run[0][2] - 0.18, y0 - 0.40, run[-1][2] + run[-1][3] + 0.18, y0 + hm + 0.40)
            run = [it] if it is not None and it[0] == "p" else []
        mos = [i for i in items if i[0] != "r"]
        cv.box("ThickGateOx", mos[0][2] - 0.7, y0 - 0.7, mos[-1][2] + mos[-1][3] + 0.7, y0 + hmax + 0.7)
        self.xmax = max(self.xmax, x + 0.7)
        top = max(uy.values()) if uy else y0 + hmax
        self.y = top + 0.5
        return y0

    @staticmethod
    def gap(a, b):
        (ka, wa), (kb, wb) = a, b
        if wa is not None and wb is not None:
            return 0.6 if wa == wb else 3.1
        if wa is not None or wb is not None:
            return 1.3 if "r" not in (ka, kb) else 1.6
        if "r" in (ka, kb):
            return 1.0
        return 0.6

    # --- a unit array with dummies (current-source units of one size, sources on VDD)
    def array(self, units, gate, vdd, cols, order):
        """Units turned by 90 degrees in rows of `cols`, a dummy column at each end and a dummy row
        above and below. `order`: units in slot order; a slot left empty is a dummy too, and must
        sit at a row's end. A dummy has gate, drain and source on VDD. The gates of a row's units
        are one poly line, contacted in the gap right of its last unit and taken up to the row's
        channel; the dummies' gates are contacted outside the array and tied to the source bus,
        a Metal1 bus over a well-tie strip under each row."""
        u0 = units[0]
        w, lt = u0.w, u0.lt
        px = w + 1.0
        nr = int(math.ceil(len(order) / cols))
        slots = list(order) + [None] * (nr * cols - len(order))
        grid = [[None] * (cols + 2)] + [[None] + slots[r * cols:(r + 1) * cols] + [None] for r in range(nr)] \
            + [[None] * (cols + 2)]
        ncol = cols + 2
        xr = (ncol - 1) * px + w      # right edge of the last column's Activ
        cv = self.cv
        first_y0 = None
        for r, row in enumerate(grid):
            y0 = self.y + 1.55 if r == 0 else self.y + 1.6
            first_y0 = first_y0 if first_y0 is not None else y0
            mid = y0 + lt / 2
            live = [c for c, u in enumerate(row) if u is not None]
            if live and any(row[c] is None for c in range(live[0], live[-1] + 1)):
                raise ValueError("%s: an empty slot inside array row %d" % (self.name, r))
            nets = [gate] if live else []
            for u in row:
                if u is not None and u.nets["d"] not in nets:
                    nets.append(u.nets["d"])
            ty = {n: y0 + lt + 1.0 + PITCH * k for k, n in enumerate(nets)}
            for c, u in enumerate(row):
                x = c * px
                self.mos(u if u is not None else u0, x, y0, rot=True)
                if u is None:   # dummy: drain to source over the channel
                    cv.box("Metal1", x + w / 2 - 0.12, y0 + 0.07, x + w / 2 + 0.12, y0 + lt - 0.07)
                    self.placed[-1] = ("dummy", x, y0)
                else:
                    self.stub(u.nets["d"], x + w / 2, y0 + lt - 0.15, ty[u.nets["d"]])

            def tie(xc):        # a dummy gate line's contact, to the source bus
                cv.cbox("Cont", xc, mid, 0.16, 0.16)
                cv.box("Metal1", xc - 0.13, mid - 0.13, xc + 0.13, mid + 0.13)
                cv.box("Metal1", xc - 0.12, y0 - 0.2, xc + 0.12, mid)
            if live:
                a, b = live[0], live[-1]
                cv.box("GatPoly", a * px - 0.18, mid - 0.2, b * px + w + 0.53, mid + 0.2)
                gx = b * px + w + 0.38
                cv.cbox("Cont", gx, mid, 0.16, 0.16)
                cv.box("Metal1", gx - 0.12, mid - 0.13, gx + 0.12, mid + 0.13)
                self.stub(gate, gx, mid, ty[gate])
                cv.box("GatPoly", -0.53, mid - 0.2, (a - 1) * px + w + 0.18, mid + 0.2)
                tie(-0.38)
                cv.box("GatPoly", (b + 1) * px - 0.18, mid - 0.2, xr + 0.53, mid + 0.2)
                tie(xr + 0.38)
            else:
                cv.box("GatPoly", -0.53, mid - 0.2, xr + 0.18, mid + 0.2)
                tie(-0.38)
            # source bus on a well-tie strip
            cv.tap("n", -0.3, y0 - 0.85, xr + 0.3, y0 - 0.40)
            cv.box("Metal1", -0.3, y0 - 0.85, xr + 1.4, y0 + 0.23)
            cv.via("Metal1", xr + 1.2, y0 - 0.5)
            self.track(vdd, y0 - 0.5, xr + 1.2)
            cv.box("pSD", -0.8, y0 - 0.18, xr + 0.8, y0 + lt + 0.18)
            self.y = (max(ty.values()) if ty else y0 + lt + 0.5) + 0.5
        cv.box("NWell", -1.2, first_y0 - 1.5, xr + 2.0, self.y + 0.3)
        cv.box("ThickGateOx", -1.1, first_y0 - 1.4, xr + 1.9, self.y + 0.2)
        self.xmax = max(self.xmax, xr + 2.0)
        self.y += 0.8
        return grid

    # --- MIM capacitor, plates taken to Metal4 at its right side
    def mim(self, dev, x, y):
        """cap_cmim of dev's size with its lower left MIM corner at (x, y). The bottom plate (Metal5)
        and the top plate (TopMetal1, through a TopVia1 beside the plate) come down to Metal4 pads
        on the right, which Metal4 wires take to the block's spines."""
        s = dev.um("w")
        if abs(dev.um("l") - s) > 1e-6:
            raise ValueError("square MIM expected")
        c = self.pcell("cmim", w=fmt(s), l=fmt(s))
        self.put(c, db.DTrans(db.DVector(snap(x), snap(y))))
        self.placed.append((dev.name, x, y))
        cv = self.cv
        yb, yt = y + s * 0.25, y + s * 0.75
        # bottom plate (minus): Metal5 tab, Via4 to Metal4
        cv.box("Metal5", x + s, yb - 0.4, x + s + 1.6, yb + 0.4)
        cv.via("Metal4", x + s + 1.3, yb)
        self.m4.append([dev.nets["minus"], yb, x + s + 1.3])
        # top plate (plus): TopMetal1 tab, TopVia1 to a Metal5 island, Via4 to Metal4
        cv.box("TopMetal1", x + s - 1.3, yt - 1.0, x + s + 4.7, yt + 1.0)
        cv.cbox("TopVia1", x + s + 3.95, yt, 0.42, 0.42)
        cv.box("Metal5", x + s + 3.64, yt - 0.4, x + s + 4.9, yt + 0.4)
        cv.via("Metal4", x + s + 4.6, yt)
        self.m4.append([dev.nets["plus"], yt, x + s + 4.6])
        self.xmax = max(self.xmax, x + s + 5.2)
        self.y = max(self.y, y + s + 1.5)

    # --- spines
    def finish(self, outside, order=()):
        """Metal3 spines on the right for every net that leaves the block (`outside`) or has more
        than one track; tracks and Metal4 wires are drawn out to them. Spines left to right: the
        nets of `order` in that order, then the rest by name. An entry ("shield", NET, BESIDE) of
        `order` is a second spine of NET (a supply), joined to NET's lowest track; the level above
        runs it beside BESIDE's spine for that spine's whole length (self.shields)."""
        count = {}
        for t in self.tracks:
            count[t[0]] = count.get(t[0], 0) + 1
        for m in self.m4:
            count[m[0]] = count.get(m[0], 0) + 2
        nets = [n for n in count if n in outside or count[n] > 1]
        x0 = self.xmax + 1.5
        rank = {n: k for k, n in enumerate(order)}
        nets += [s for s in order if isinstance(s, tuple)]
        nets.sort(key=lambda n: (rank.get(n, len(rank)), str(n)))
        slots = {n: x0 + PITCH * k for k, n in enumerate(nets)}
        self.spines = {n: x for n, x in slots.items() if not isinstance(n, tuple)}
        self.span = {}
        self.shields = []       # (net, x, y of the track it joins, net beside)
        cv = self.cv
        for key, xs in slots.items():
            if isinstance(key, tuple):
                _, net, beside = key
                y = min(t[1] for t in self.tracks if t[0] == net)
                cv.hwire("Metal2", self.spines[net], xs, y)
                cv.via("Metal2", xs, y)
                self.shields.append((net, xs, y, beside))
        for net, y, x1, x2 in self.tracks:
            if net in self.spines:
                xs = self.spines[net]
                cv.hwire("Metal2", x1, xs, y)
                cv.via("Metal2", xs, y)
                lo, hi = self.span.get(net, (y, y))
                self.span[net] = (min(lo, y), max(hi, y))
            else:
                if x2 - x1 < 1e-6:
                    raise RuntimeError("%s: net %s has one connection only" % (self.name, net))
                cv.hwire("Metal2", x1, x2, y)
        for net, y, x1 in self.m4:
            xs = self.spines[net]
            cv.hwire("Metal4", x1, xs, y)
            cv.via("Metal3", xs, y)
            lo, hi = self.span.get(net, (y, y))
            self.span[net] = (min(lo, y), max(hi, y))
        for net, (lo, hi) in self.span.items():
            if net not in outside and hi > lo:
                cv.vwire("Metal3", self.spines[net], lo, hi)
        self.width = x0 + PITCH * len(slots) + 1.0
        return self.spines

    def anchor(self, net):
        """A point on the net's metal for its label: its spine (Metal3), else its first track."""
        if net in self.spines:
            return "Metal3", self.spines[net], self.span[net][0]
        for t in self.tracks:
            if t[0] == net:
                return "Metal2", t[2], t[1]
        return None
