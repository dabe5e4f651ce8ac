import netlist

POWER = ("avdd", "vss")


def fmt(v):
    return "%gu" % round(v * 1e6, 4)


# device blocks: a pcell with its own wiring and tap. Its pins are Metal2 bars (net, x0, x1,
# y0, y1) or Metal3 ends (layer Metal3), each with xs, the x of the Metal3 stub to its track.

class Block:
    def __init__(self, art, name, w, h):
        self.cell = art.layout.create_cell(name)
        self.w, self.h = w, h
        self.pins = []
        self.kind = None      # p or n for a transistor

    def pin(self, net, x0, x1, y0, y1):
        self.pins.append({"net": net, "x0": x0, "x1": x1, "y0": y0, "y1": y1, "side": "below"})


def spread_stubs(b):
    # one Metal3 stub a pin, at distinct x across the block
    free = [p for p in sorted(b.pins, key=lambda p: p["y0"]) if "xs" not in p]
    n = len(free)
    for i, p in enumerate(free):
        p["xs"] = round(b.w / 2 if n == 1 else 0.55 + i * (b.w - 1.1) / (n - 1), 2)
    for p in b.pins:
        assert p.get("layer") == "Metal3" or p["x0"] + 0.2 <= p["xs"] <= p["x1"] - 0.2, (b.cell.name, p)


def unique_boxes(cell, layer):
    # the thin pmos pcell draws each of its Metal1 and GatPoly shapes twice
    found = {}
    for s_ in cell.shapes(layer).each():
        b_ = s_.bbox()
        found[(b_.left, b_.bottom, b_.right, b_.top)] = b_
    return sorted(found.values(), key=lambda b_: b_.left)


def mos_block(art, name, model, w, l, ng, d, g, s, bulk):
    pmos = "pmos" in model
    thin = model.startswith("sg13_lv")
    kind = ("pmos" if pmos else "nmos") + ("" if thin else "HV")
    pc = art.pcell(kind, {"w": fmt(w), "l": fmt(l), "ng": str(ng)})
    bb = pc.bbox()
    m1 = unique_boxes(pc, art.layer("Metal1"))
    poly = unique_boxes(pc, art.layer("GatPoly"))
    act = max([s_.bbox() for s_ in pc.shapes(art.layer("Activ")).each()], key=lambda b_: b_.area())
    assert len(m1) == ng + 1 and len(poly) == ng, (name, len(m1), len(poly))
    wf = act.height() / 1000.0
    xoff = 0.4 - bb.left / 1000.0
    yd = 2.5 - act.bottom / 1000.0
    width = max(xoff + bb.right / 1000.0 + 0.4, 3.2)
    top_tap = wf > 14.0               # a tie within 20 um of all p+ and n+ (LU.a, LU.b)
    height = 2.5 + wf + (3.0 if top_tap else 1.5)
    b = Block(art, name, width, height)
    b.kind = "p" if pmos else "n"
    c = b.cell
    art.place(c, pc, xoff, yd)
    X = lambda v: v / 1000.0 + xoff
    Y = lambda v: v / 1000.0 + yd
    ytop = 2.5 + wf
    # tap under the device
    tap = art.pcell("ntap1" if pmos else "ptap1", {"w": fmt((width - 1.4) * 1e-6), "l": "1u"})
    for yt in ([0.0, ytop + 1.3] if top_tap else [0.0]):
        art.place(c, tap, 0.7, yt)
        art.box(c, "Metal1", 0.7, yt + 0.25, width - 0.7, yt + 0.75)
        art.via_array(c, "Via1", 0.19, 0.48, 0.75, yt + 0.3, width - 0.75, yt + 0.7)
        art.box(c, "Metal2", 0.3, yt + 0.3, width - 0.3, yt + 0.7)
        b.pin(bulk, 0.3, width - 0.3, yt + 0.3, yt + 0.7)
    # source strips down to a Metal1 bus
    art.box(c, "Metal1", 0.3, 1.4, width - 0.3, 1.9)
    for k, r in enumerate(m1):
        if k % 2 == 0:
            art.box(c, "Metal1", X(r.left), 1.6, X(r.right), Y(r.bottom) + 0.1)
    art.via_array(c, "Via1", 0.19, 0.48, 0.4, 1.45, width - 0.4, 1.85)
    art.box(c, "Metal2", 0.3, 1.45, width - 0.3, 1.85)
    b.pin(s, 0.3, width - 0.3, 1.45, 1.85)
    # drain strips up to Metal2 in the middle of the fingers
    ym = 2.5 + wf / 2
    for k, r in enumerate(m1):
        if k % 2 == 1:
            xc = (X(r.left) + X(r.right)) / 2
            art.box(c, "Metal1", xc - 0.145, ym - 0.2, xc + 0.145, ym + 0.2)
            art.box(c, "Via1", xc - 0.095, ym - 0.095, xc + 0.095, ym + 0.095)
    art.box(c, "Metal2", 0.3, ym - 0.2, width - 0.3, ym + 0.2)
    b.pin(d, 0.3, width - 0.3, ym - 0.2, ym + 0.2)
    # gate fingers joined by a poly bar above the fingers. Over a finger narrower than
    # 0.36 um the head moves up, so that its Metal2 bar keeps M2.e's 0.24 um from the drain bar.
    yg = max(ytop, art.snap(ym + 0.18))
    px0, px1 = X(poly[0].left), X(poly[-1].right)
    art.box(c, "GatPoly", px0, Y(poly[0].top) - 0.05, px1, yg + 0.78)
    if px1 - px0 < 0.3:
        # a single short gate widens into a head that holds its contact
        xc = art.snap((px0 + px1) / 2)
        px0, px1 = xc - 0.15, xc + 0.15
        art.box(c, "GatPoly", px0, yg + 0.26, px1, yg + 0.78)
    art.via_array(c, "Cont", 0.16, 0.40, px0 + 0.07, yg + 0.33, px1 - 0.07, yg + 0.63)
    art.box(c, "Metal1", min(px0, 0.3), yg + 0.26, max(px1, width - 0.3), yg + 0.70)
    art.via_array(c, "Via1", 0.19, 0.48, 0.4, yg + 0.30, width - 0.4, yg + 0.66)
    art.box(c, "Metal2", 0.3, yg + 0.26, width - 0.3, yg + 0.70)
    b.pin(g, 0.3, width - 0.3, yg + 0.26, yg + 0.70)
    # well and thick oxide over the whole block, no oxide over a thin device
    if pmos:
        art.box(c, "NWell", 0, -0.7, width, height)
    if not thin:
        art.box(c, "ThickGateOx", 0, -0.7, width, height)
    spread_stubs(b)
    return b


def mos(art, inst, name=None, w=None, ng=None, dummy_net=None):
    d, g, s, bulk = inst["nodes"]
    p = inst["params"]
    w = netlist.number(p["w"]) if w is None else w
    ng = int(p.get("ng", "1")) if ng is None else ng
    if dummy_net:
        d = g = s = bulk = dummy_net
    return mos_block(art, name or inst["name"], inst["model"], w, netlist.number(p["l"]), ng, d, g, s, bulk)


def rppd_block(art, name, w, l, bot, top, top_pin=True, bends=0):
    pc = art.pcell("rppd", {"w": fmt(w), "l": fmt(l), "b": str(bends)})
    bb = pc.bbox()
    width = max(bb.width() / 1000.0 + 0.8, 3.0)
    xoff = (width - bb.width() / 1000.0) / 2 - bb.left / 1000.0
    yoff = 1.2 - bb.bottom / 1000.0
    b = Block(art, name, width, yoff + bb.top / 1000.0 + 1.2)
    c = b.cell
    art.place(c, pc, xoff, yoff)
    pads = sorted([s_.bbox() for s_ in pc.shapes(art.layer("Metal1")).each()], key=lambda b_: b_.bottom)
    for k, r in enumerate(pads):
        x0, x1 = r.left / 1000.0 + xoff, r.right / 1000.0 + xoff
        y0, y1 = r.bottom / 1000.0 + yoff, r.top / 1000.0 + yoff
        if k == 0 or top_pin:
            art.box(c, "Metal1", x0, y0, x1, y1)
            art.via_array(c, "Via1", 0.19, 0.48, x0 + 0.05, y0, x1 - 0.05, y1)
            art.box(c, "Metal2", x0, y0 - 0.05, x1, y1 + 0.05)
            b.pin(bot if k == 0 else top, x0, x1, y0 - 0.05, y1 + 0.05)
            b.pins[-1]["xs"] = (x0 + x1) / 2 + (0 if not top_pin else (-0.4 if k == 0 else 0.4))
    b.pads = [(r.left / 1000.0 + xoff, r.bottom / 1000.0 + yoff, r.right / 1000.0 + xoff, r.top / 1000.0 + yoff)
              for r in pads]
    b.top_net = top
    if b.pins:
        spread_stubs(b)
    return b


def cmim_block(art, name, w, l, top, bot, tab=3.0):
    # top plate (first node) on TopMetal1, bottom plate on Metal5, both brought down to Metal2 pins.
    # Under a capacitor less than 6.2 um wide, tabs of 3 um would meet on Metal5. It takes
    # narrower ones, no narrower than TopMetal1's 1.64 um.
    pc = art.pcell("cmim", {"w": fmt(w), "l": fmt(l)})
    bb = pc.bbox()
    wd = bb.width() / 1000.0
    width = wd + 1.0
    xoff = 0.5 - bb.left / 1000.0
    yoff = 6.0 - bb.bottom / 1000.0
    b = Block(art, name, width, 6.0 + bb.height() / 1000.0 + 0.5)
    c = b.cell
    art.place(c, pc, xoff, yoff)
    x0 = 0.5
    # bottom plate tab at the left
    art.box(c, "Metal5", x0, 1.0, x0 + tab, 6.2)
    art.stack(c, x0, 1.0, x0 + tab, 1.9, "Metal3", "Metal5")
    b.pins.append({"net": bot, "xs": x0 + tab / 2, "y0": 1.45, "y1": 1.45, "layer": "Metal3", "side": "below"})
    # top plate tab at the right, down through TopVia1 to a Metal5 island. A tab that
    # overlaps the plate by less than TopMetal1's minimum width runs up the whole plate,
    # since a short joint would leave a neck narrower than that width.
    xr = x0 + wd
    plate = pc.bbox_per_layer(art.layer("TopMetal1"))
    y_tab = yoff + 1.0
    if plate.right / 1000.0 + xoff - (xr - tab) < 1.64:
        y_tab = plate.top / 1000.0 + yoff
    art.box(c, "TopMetal1", xr - tab, 1.0, xr, y_tab)
    art.stack(c, xr - tab, 1.0, xr, 3.0, "Metal5", "TopMetal1")
    art.stack(c, xr - tab, 1.0, xr, 1.9, "Metal3", "Metal5")
    b.pins.append({"net": top, "xs": xr - tab / 2, "y0": 1.45, "y1": 1.45, "layer": "Metal3", "side": "below"})
    spread_stubs(b)
    return b


# fixed tracks: rows of blocks with a channel under each row that gives every net its own
# Metal2 track, a straight Metal3 stub from each pin to its net's track, and Metal3 trunks at
# the left that join one net's tracks in several channels and take the cell's ports to its edge.

TRACK_W = {"avdd": 1.5, "vss": 1.5}


class Channels:
    def __init__(self, art, cell, ports, exit="bottom", first=POWER, last=()):
        self.art = art
        self.cell = cell
        self.ports = ports
        self.exit = exit
        self.rows = []        # blocks [(block, x)], pads, y
        self.pins_out = []    # the cell's ports, Metal3 ends on its exit edge
        self.extra = []       # (channel, net, x) points with no pin, drawn by the caller
        self.first, self.last = list(first), list(last)   # track order, bottom up

    def row(self, blocks, gap=1.0, x0=0.0, pad_below=0.0, pad_above=0.0):
        placed, x = [], x0
        for b in blocks:
            placed.append((b, x))
            x += b.w + gap
        self.rows.append({"blocks": placed, "pad_below": pad_below, "pad_above": pad_above,
                          "x1": x - gap})
        return len(self.rows) - 1

    def build(self):
        nrow = len(self.rows)
        # channel k sits under row k; channel nrow above the last row
        points = [dict() for _ in range(nrow + 1)]
        stubs = []
        for r, row in enumerate(self.rows):
            for b, bx in row["blocks"]:
                for p in b.pins:
                    ch = r if p["side"] == "below" else r + 1
                    points[ch].setdefault(p["net"], []).append(bx + p["xs"])
        for ch, net, x in self.extra:
            points[ch].setdefault(net, []).append(x)
        chans_of = {}
        for ch, pts in enumerate(points):
            for n in pts:
                chans_of.setdefault(n, []).append(ch)
        trunk_nets = [n for n in sorted(chans_of) if len(chans_of[n]) > 1 or n in self.ports]
        trunk_nets += [n for n in self.ports if n not in chans_of]
        missing = [n for n in self.ports if n not in chans_of]
        assert not missing, ("ports with no pin", missing)
        # trunk columns left of the rows
        tx = {}
        x = -1.0
        for n in sorted(trunk_nets, key=lambda n: (self.ports.index(n) if n in self.ports else 99, n)):
            wt = TRACK_W.get(n, 0.4)
            x -= wt / 2
            tx[n] = x
            x -= wt / 2 + 0.6
        self.trunk_left = x
        # tracks: one a net in each channel
        tracks = []
        for ch, pts in enumerate(points):
            key = lambda n: ((0, self.first.index(n)) if n in self.first else
                             (2, self.last.index(n)) if n in self.last else (1, n))
            order = sorted(pts, key=lambda n: (key(n), n))
            tracks.append(order)
        # stack channels and rows
        y = 0.0
        self.track_y = []
        for ch in range(nrow + 1):
            ty = {}
            n = len(tracks[ch])
            y += 0.8 if n else 0.0
            for net in tracks[ch]:
                wt = TRACK_W.get(net, 0.4)
                ty[net] = y + wt / 2
                y += wt + 0.6
            y += 0.4 if n else 0.0
            if ch < nrow:
                row = self.rows[ch]
                y = max(y, 0.0) + row["pad_below"]
                row["y"] = y
                y += max(b.h for b, _ in row["blocks"]) + row["pad_above"]
            self.track_y.append(ty)
        self.height = y
        c = self.cell
        for r, row in enumerate(self.rows):
            for b, bx in row["blocks"]:
                self.art.place(c, b.cell, bx + getattr(b, "x_origin", 0.0), row["y"])
                for p in b.pins:
                    ch = r if p["side"] == "below" else r + 1
                    xs = bx + p["xs"]
                    yp = row["y"] + (p["y0"] + p["y1"]) / 2
                    yt = self.track_y[ch][p["net"]]
                    if p.get("layer") == "Metal3":
                        yp = row["y"] + p["y0"]
                        self.art.track(c, "Metal3", xs, yp, xs, yt, 0.3, 0.15)
                    else:
                        self.via2(xs, yp)
                        self.art.track(c, "Metal3", xs, yp, xs, yt, 0.3, 0.15)
                    self.via2(xs, yt)
                    stubs.append((xs, min(yp, yt), max(yp, yt), p["net"]))
        # tracks
        self.tracks = {}
        for ch, ty in enumerate(self.track_y):
            for net, yt in ty.items():
                xs = points[ch][net] + ([tx[net]] if net in tx else [])
                wt = TRACK_W.get(net, 0.4)
                ext = max(0.3, wt / 2 + 0.15)
                x0, x1 = min(xs) - ext, max(xs) + 0.3
                self.art.track(c, "Metal2", x0, yt, x1, yt, wt)
                self.tracks.setdefault(net, []).append((x0, x1, yt))
        # trunks
        for net, x in tx.items():
            ys = [self.track_y[ch][net] for ch in chans_of.get(net, [])]
            wt = TRACK_W.get(net, 0.4)
            if net in self.ports:
                ys.append(0.0 if self.exit == "bottom" else self.height)
            ext = wt / 2 + 0.15
            self.art.box(c, "Metal3", x - wt / 2, min(ys) - (0 if min(ys) == 0.0 else ext), x + wt / 2,
                max(ys) + (0 if max(ys) == self.height else ext))
            for ch in chans_of.get(net, []):
                yt = self.track_y[ch][net]
                self.art.via_array(c, "Via2", 0.19, 0.48, x - wt / 2 + 0.05, yt - wt / 2 + 0.05, x + wt / 2 - 0.05,
                          yt + wt / 2 - 0.05)
                stubs.append((x, min(ys), max(ys), net))
            if net in self.ports:
                self.pins_out.append({"net": net, "x": x, "y": 0.0 if self.exit == "bottom" else self.height,
                                      "w": wt})
        self.check(stubs)
        self.width = max(r["x1"] for r in self.rows)

    def via2(self, x, y):
        x, y = self.art.snap(x), self.art.snap(y)
        self.art.box(self.cell, "Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.art.box(self.cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.art.box(self.cell, "Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def check(self, stubs):
        # no two Metal3 lines of different nets may touch
        stubs.sort()
        for i, (x, y0, y1, n) in enumerate(stubs):
            for x_, y0_, y1_, n_ in stubs[i + 1:]:
                if x_ - x > 3.0:
                    break
                if n_ != n and abs(x_ - x) < 0.6 and y0_ < y1 + 0.5 and y0 < y1_ + 0.5:
                    raise RuntimeError("stubs collide in %s: %s at %.2f and %s at %.2f" %
                                       (self.cell.name, n, x, n_, x_))


def ring(art, c, x0, y0, x1, y1, wd=1.0):
    # p+ guard ring on vss, Activ, pSD, contacts and Metal1
    for (a, b_, cc, d) in [(x0, y0, x1, y0 + wd), (x0, y1 - wd, x1, y1),
                           (x0, y0, x0 + wd, y1), (x1 - wd, y0, x1, y1)]:
        art.box(c, "Activ", a, b_, cc, d)
        art.box(c, "pSD", a - 0.1, b_ - 0.1, cc + 0.1, d + 0.1)
        art.box(c, "Metal1", a + 0.1, b_ + 0.1, cc - 0.1, d - 0.1)
    for (a, b_, cc, d) in [(x0 + wd, y0, x1 - wd, y0 + wd), (x0 + wd, y1 - wd, x1 - wd, y1),
                           (x0, y0, x0 + wd, y1), (x1 - wd, y0, x1, y1)]:
        art.via_array(c, "Cont", 0.16, 0.40, a + 0.2, b_ + 0.2, cc - 0.2, d - 0.2)
