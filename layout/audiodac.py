# audiodac, the hard macro, assembled from the drawn blocks and six kit buffers
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/audiodac.py
# from the project root reads build/layout/{filter_core,bias,clamp,level_shifter,
# level_shifter_high}.gds and the kit's sg13g2_buf_1, and writes build/layout/audiodac.gds
# and its abstract build/layout/audiodac.lef; -rd png=FILE also writes a picture of it.

import os
import re
import sys

import pya

sys.path[:0] = [os.path.join(os.getcwd(), "layout"), os.path.join(os.getcwd(), "tools")]
import netlist  # noqa: E402
from primitives import Drawing, LAYERS, METALS, new_layout, picture  # noqa: E402
from blocks import ring  # noqa: E402

OUT = globals().get("out", "build/layout/audiodac.gds")
LEF = globals().get("lef", "build/layout/audiodac.lef")
PNG = globals().get("png")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell")
CHARGE_DECK = "benches/charge.sp"

ly = new_layout()
art = Drawing(ly, grid=5)
box, label, stack, via_array = art.box, art.label, art.stack, art.via_array
NET = netlist.read("circuits/audiodac.sp")
NET.update(netlist.read(os.path.join(KIT, "spice/sg13g2_stdcell.spice")))
INST = {i["name"]: i for i in NET["audiodac"]["instances"]}

# sheet and cut resistances of the kit's technology abstract
SHEET = {"Metal4": 0.103}
CUT = {"Via2": 20.0, "Via3": 20.0}

# floorplan in the core's frame, um. Heights are taken from the core's signal channel
# (its lowest track's lower edge), so that a redrawn core keeps every block in place
# about it.
RING_W, RING_GAP = 4.0, 2.0          # vss ring inside, avdd ring outside it
WEST, EAST = -196.0, 797.0           # inner edges of the vss ring
RING_CLEAR = (2.15, 2.3)             # from the core's bottom and top
BIAS_X, BIAS_BELOW = -66.0, 3.6      # bias mirrored, its outputs up into the channel
CLAMP_X, CLAMP_ABOVE = -97.0, 58.4   # clamp upside down, its pins down into the channel
STRIP_X, STRIP_PITCH, STRIP_ABOVE = -190.0, 27.64, 272.4   # shifters upside down
BUFFER_ABOVE = 274.9                 # buffers over their shifters
BUNDLE = -16.5                       # first of twelve lines 1 um apart
LINE_W = 0.3
# shifters west to east, the switch lines' nearest the core
STRIP = ["xls_clamp", "xls_bias", "xls_drive", "xls_sw", "xls_clk", "xls_data"]
BUFFER_OF = {"xls_data": "xbuf_data", "xls_clk": "xbuf_clk", "xls_sw": "xbuf_sw",
             "xls_bias": "xbuf_bias", "xls_drive": "xbuf_drive", "xls_clamp": "xbuf_clamp"}
BUNDLE_ORDER = ["bias_h", "bias_hb", "clamp_h", "clamp_hb", "drive_h", "drive_hb",
                "en_h", "en_hb", "clk_h", "clk_hb", "data_h", "data_hb"]
# vrefp and vrefn: wide on Metal4 to the switch's edge, narrow between its capacitor's
# Metal4 pads, one the mirror image of the other
REF_WIDE, REF_NARROW, REF_NECK, REF_ABOVE = 7.1, 3.0, 33.0, 4.5
# out and vcm to the east edge, 3 um wide past the end of the core's channel, as
# growth below and above their tracks
OUT_WIDE, VCM_WIDE = (2.4, 0.2), (1.8, 0.8)
DVDD_W = 2.0
DIRECTION = {"data": "INPUT", "dac_clk": "INPUT", "sw_en": "INPUT", "bias_en": "INPUT",
             "drive_en": "INPUT", "clamp": "INPUT", "vrefp": "INOUT", "vrefn": "INOUT",
             "vcm": "INOUT", "out": "OUTPUT", "avdd": "INOUT", "dvdd": "INOUT", "vss": "INOUT"}
USE = {"avdd": "POWER", "dvdd": "POWER", "vss": "GROUND"}


def net(inst, port):
    """The top cell's net on a port of one of its instances."""
    i = INST[inst]
    return i["nodes"][NET[i["model"]]["ports"].index(port)]


def load(path, name):
    """A drawn cell read from its GDS into this layout, its own labels dropped, and the
    labels of its top cell as {text: [(layer, x, y)]} in its frame."""
    source = pya.Layout()
    source.read(path)
    top = source.cell(name)
    if top is None:
        raise RuntimeError("%s holds no cell %s" % (path, name))
    labels = {}
    for li in source.layer_indexes():
        info = source.get_info(li)
        for s in top.shapes(li).each():
            if s.is_text():
                labels.setdefault(s.text_string, []).append(
                    (info.layer, s.text_pos.x * source.dbu, s.text_pos.y * source.dbu))
    cell = ly.create_cell(name)
    cell.copy_tree(top)
    # A placed cell's labels would name its nets in the flat macro, where its ports are
    # nets of other names, so only the top cell keeps labels.
    for child in [cell] + [ly.cell(i) for i in cell.called_cells()]:
        for li in ly.layer_indexes():
            texts = [s for s in child.shapes(li).each() if s.is_text()]
            for s in texts:
                child.shapes(li).erase(s)
    return cell, labels


class Placed:
    """A drawn cell placed in the top cell, with its frame mapped to the top cell's."""

    def __init__(self, top, cell, labels, x, y, code="R0"):
        self.cell, self.labels = cell, labels
        self.trans = pya.DTrans(pya.DVector(x, y)) * pya.DTrans(getattr(pya.DTrans, code))
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))

    def at(self, x, y):
        p = self.trans * pya.DPoint(x, y)
        return art.snap(p.x), art.snap(p.y)

    def pin(self, name):
        _, x, y = self.labels[name][0]
        return self.at(x, y)

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)

    def box(self, b):
        t = b.transformed(self.trans)
        return t.left, t.bottom, t.right, t.top

    def under(self, name, layer):
        """The widest metal box of the cell under its label."""
        number, x, y = self.labels[name][0]
        assert number == LAYERS[layer][0], (name, number, layer)
        point = pya.DPoint(x, y)
        found = None
        it = self.cell.begin_shapes_rec(ly.find_layer(*LAYERS[layer]))
        while not it.at_end():
            b = it.shape().dbbox().transformed(it.dtrans())
            if b.contains(point) and (found is None or b.width() > found.width()):
                found = b
            it.next()
        if found is None:
            raise RuntimeError("label %s of %s is on no metal" % (name, self.cell.name))
        return self.box(found)


class Wires:
    """Straight runs of the top cell, Metal2 along x and Metal3 along y, each of one net,
    with pads and a cut where a net turns; runs of different nets on one layer are kept apart."""

    SPACE = 0.3

    def __init__(self, cell):
        self.cell = cell
        self.runs = []

    def add(self, net, layer, x0, y0, x1, y1):
        box(self.cell, layer, x0, y0, x1, y1)
        self.runs.append((net, layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def run(self, net, layer, x0, y0, x1, y1, width=LINE_W):
        if x0 != x1 and y0 != y1:
            raise ValueError("run of %s from (%g, %g) to (%g, %g) is not straight" % (net, x0, y0, x1, y1))
        h = width / 2
        self.add(net, layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def turn(self, net, x, y):
        for layer in ("Metal2", "Metal3"):
            self.run(net, layer, x, y, x, y)
        box(self.cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def path(self, net, points):
        """Runs through the points in turn, Metal2 along x and Metal3 along y, with a turn
        at every point between."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.run(net, "Metal2" if y0 == y1 else "Metal3", x0, y0, x1, y1)
        for x, y in points[1:-1]:
            self.turn(net, x, y)

    def check(self):
        by_layer = {}
        for net, layer, b in self.runs:
            by_layer.setdefault(layer, []).append((net, b))
        for layer, runs in by_layer.items():
            runs.sort(key=lambda r: r[1][0])
            for i, (net, (x0, y0, x1, y1)) in enumerate(runs):
                for net2, (u0, v0, u1, v1) in runs[i + 1:]:
                    if u0 > x1 + self.SPACE:
                        break
                    if net2 != net and v0 < y1 + self.SPACE and y0 < v1 + self.SPACE:
                        raise RuntimeError("%s runs of %s and %s too close near (%.2f, %.2f)" %
                                           (layer, net, net2, max(x0, u0), max(y0, v0)))


def rings(top, south, north):
    """The two supply rings on TopMetal1, each as its four sides."""
    sides = {}
    for k, n in enumerate(("vss", "avdd")):
        grow = k * (RING_W + RING_GAP)
        x0, y0 = WEST - grow - RING_W, south - grow - RING_W
        x1, y1 = EAST + grow + RING_W, north + grow + RING_W
        sides[n] = {"west": (x0, y0, x0 + RING_W, y1), "east": (x1 - RING_W, y0, x1, y1),
                    "south": (x0, y0, x1, y0 + RING_W), "north": (x0, y1 - RING_W, x1, y1)}
        for side in sides[n].values():
            box(top, "TopMetal1", *side)
    return sides


def strap(top, side, y0, y1):
    """A Metal2 rail, carried out under a ring side, stacked up into it."""
    stack(top, side[0] + 0.5, y0, side[2] - 0.5, y1, "Metal2", "TopMetal1")


def reference_tracks(top, west, straps):
    """vrefp and vrefn from the west edge to the switch's reference straps, vrefp drawn as
    vrefn's mirror image; returns each track's pin box and its resistance from its drawn
    squares and cuts."""
    (n0, n1), (p0, p1) = straps["vrefn"][1::2], straps["vrefp"][1::2]
    axis = (n0 + n1 + p0 + p1) / 4
    xs0, xs1 = straps["vrefn"][0], min(straps["vrefn"][2], straps["vrefp"][2])
    assert abs(straps["vrefp"][0] - xs0) < 1e-6, "reference straps do not start at one x"
    narrow = (REF_NECK - 1.0, n0 - 0.1, xs1, n0 - 0.1 + REF_NARROW)
    wide = (west, n0 + REF_ABOVE - REF_WIDE, REF_NECK, n0 + REF_ABOVE)
    squares = (wide[2] - wide[0]) / REF_WIDE + (narrow[2] - REF_NECK) / REF_NARROW
    result = {}
    for n, sign in (("vrefn", 1), ("vrefp", -1)):
        def y(v):
            return axis + sign * (v - axis)
        for x0, y0, x1, y1 in (wide, narrow):
            box(top, "Metal4", x0, y(y0), x1, y(y1))
        cuts = stack(top, xs0, straps[n][1], xs1, straps[n][3], "Metal2", "Metal4")
        ohms = SHEET["Metal4"] * squares + sum(CUT[via] / count for via, count in zip(("Via2", "Via3"), cuts))
        ya, yb = sorted((y(wide[1]), y(wide[3])))
        result[n] = ((west, ya, west + 1.0, yb), ohms)
    return result


def check_charge_deck(tracks):
    # the charge deck puts each drawn track's resistance in its side's path
    text = open(CHARGE_DECK).read()
    for n, side in (("vrefp", "p"), ("vrefn", "n")):
        m = re.search(r"^\.param rtrack_%s=([0-9.]+)" % side, text, re.M)
        ohms = tracks[n][1]
        if not m or abs(float(m.group(1)) - ohms) > 0.05:
            raise RuntimeError("%s gives rtrack_%s %s but the drawn %s track has %.2f ohm" %
                               (CHARGE_DECK, side, m.group(1) if m else "no value", n, ohms))


def draw():
    top = ly.create_cell("audiodac")
    wires = Wires(top)
    core = Placed(top, *load("build/layout/filter_core.gds", "filter_core"), 0.0, 0.0)
    band = core.under("x1", "Metal2")[1]
    sides = rings(top, core.bbox().bottom - RING_CLEAR[0], core.bbox().top + RING_CLEAR[1])
    strip_top, buffer_y = band + STRIP_ABOVE, band + BUFFER_ABOVE
    bias_cell, bias_labels = load("build/layout/bias.gds", "bias")
    bias = Placed(top, bias_cell, bias_labels, BIAS_X, band - BIAS_BELOW - bias_cell.dbbox().top, "M90")
    clamp_cell, clamp_labels = load("build/layout/clamp.gds", "clamp")
    clamp = Placed(top, clamp_cell, clamp_labels, CLAMP_X, band + CLAMP_ABOVE + clamp_cell.dbbox().top, "M0")
    drawn = {name: load("build/layout/%s.gds" % name, name) for name in ("level_shifter", "level_shifter_high")}
    buffer_cell, buffer_labels = load(os.path.join(KIT, "gds/sg13g2_stdcell.gds"), "sg13g2_buf_1")
    shifters, buffers = {}, {}
    for k, inst in enumerate(STRIP):
        shifters[inst] = Placed(top, *drawn[INST[inst]["model"]], STRIP_X + k * STRIP_PITCH, strip_top, "M0")
        # the buffer's X over the shifter's in
        buffers[inst] = Placed(top, buffer_cell, buffer_labels, shifters[inst].pin("in")[0] - 1.45, buffer_y)
    pins = {}

    # the core's channel tracks, carried west or east on their own heights
    core_net = {p: net("xcore", p) for p in NET["filter_core"]["ports"]}
    channel = {}
    for p in ("x1", "v1", "x2", "out", "vcm", "bias_en", "bias_en_b", "drive", "drive_b",
              "ib1", "io1", "ib2", "io2", "ib3", "io3", "avdd", "vss"):
        channel[core_net[p]] = core.under(p, "Metal2")

    def carry(n, x):
        x0, y0, x1, y1 = channel[n]
        box(top, "Metal2", min(x, x0 + 0.3), y0, max(x, x1 - 0.3), y1)
        return (y0 + y1) / 2

    # shifter outputs east to the bundle beside the core's west edge, each on a column
    column = {n: BUNDLE + k * 1.0 for k, n in enumerate(BUNDLE_ORDER)}
    start = {}
    for inst in STRIP:
        for port in ("out", "outb"):
            start[net(inst, port)] = shifters[inst].pin(port)
    below = min(s.bbox().bottom for s in shifters.values())
    for k, n in enumerate(BUNDLE_ORDER):
        x, y = start[n]
        yk = below - 6.0 - k * 1.0
        wires.path(n, [(x, y), (x, yk), (column[n], yk)])
        wires.turn(n, column[n], yk)
        start[n] = yk
    # switch lines down the bundle and east into the switch's inputs
    for p in ("data", "data_b", "clk", "clk_b", "en", "en_b"):
        n = core_net[p]
        x0, y0, x1, y1 = core.under(p, "Metal2")
        y = (y0 + y1) / 2
        wires.run(n, "Metal3", column[n], start[n], column[n], y)
        wires.turn(n, column[n], y)
        box(top, "Metal2", column[n] - 0.15, y0, x0 + 0.3, y1)
    # drive and bias enables onto their channel tracks, bias_h and bias_hb on to the bias
    for p in ("drive", "drive_b", "bias_en", "bias_en_b"):
        n = core_net[p]
        y = carry(n, column[n] - 0.15)
        wires.run(n, "Metal3", column[n], start[n], column[n], y)
        wires.turn(n, column[n], y)
    for k, port in enumerate(("en", "en_b")):
        n = net("xbias", port)
        xp, yp = bias.pin(port)
        yb = bias.bbox().bottom - 2.0 - k * 1.0
        wires.path(n, [(column[n], start[n]), (column[n], yb), (xp, yb), (xp, yp)])
    # clamp enables over the clamp and down into its pins
    for k, port in enumerate(("clamp", "clamp_b")):
        n = net("xclamp", port)
        xp, yp = clamp.pin(port)
        yt = clamp.bbox().top + 2.0 + k * 1.0
        wires.path(n, [(column[n], start[n]), (column[n], yt), (xp, yt), (xp, yp)])
    # vss shields either side of the bundle, tied to the channel's vss track
    yv = carry("vss", channel["vss"][0])
    for x in (BUNDLE - 1.0, BUNDLE + len(BUNDLE_ORDER) * 1.0):
        wires.run("vss", "Metal3", x, yv, x, below - 4.0)
        wires.turn("vss", x, yv)

    # bias outputs up on Metal4 into their tracks
    for port in ("ib1", "io1", "ib2", "io2", "ib3", "io3"):
        n = net("xbias", port)
        xp, yp = bias.pin(port)
        y = carry(n, xp - 0.3)
        box(top, "Metal4", xp - 0.3, yp - 0.3, xp + 0.3, y + 0.2)
        stack(top, xp - 0.3, y - 0.2, xp + 0.3, y + 0.2, "Metal2", "Metal4")

    # clamp: the filter gates' stubs down into their tracks
    for port in ("x1", "v1", "x2", "v2"):
        n = net("xclamp", port)
        xp, yp = clamp.pin(port)
        y = carry(n, xp - 0.2)
        wires.run(n, "Metal3", xp, yp, xp, y, 0.4)
        wires.turn(n, xp, y)
    # the main switch's vcm and out columns, every one down onto its net's track
    frame = clamp.cell.dbbox()
    columns = []
    for s in clamp.cell.shapes(ly.find_layer(*LAYERS["Metal3"])).each():
        b = s.dbbox()
        if abs(b.width() - 2.6) < 1e-3 and abs(b.top - frame.top) < 1e-3:
            columns.append(b)
    columns.sort(key=lambda b: b.left)
    names = [net("xclamp", "vcm"), net("xclamp", "out")]
    for k, port in enumerate(("vcm", "out")):
        _, x, _ = clamp.labels[port][0]
        assert columns[k].left < x < columns[k].right, ("clamp column order", port)
    ybottom = clamp.bbox().bottom
    for k, b in enumerate(columns):
        n = names[k % 2]
        bx0, _, bx1, _ = clamp.box(b)
        y0t, y1t = channel[n][1], channel[n][3]
        wires.add(n, "Metal3", bx0, y0t, bx1, ybottom)
        via_array(top, "Via2", 0.19, 0.48, bx0 + 0.05, y0t + 0.05, bx1 - 0.05, y1t - 0.05)
    for k, n in enumerate(names):
        carry(n, min(clamp.box(b)[0] for b in columns[k::2]))
    # clamp supplies: its avdd track and vss rail carried west, then down to the channel's
    for k, n in enumerate(("avdd", "vss")):
        x0, y0, x1, y1 = clamp.under(n, "Metal2")
        xs = clamp.bbox().left - 3.0 - 2.0 * k
        box(top, "Metal2", xs - 0.3, y0, x0 + 0.5, y1)
        ys = ((y0 + y1) / 2, (channel[n][1] + channel[n][3]) / 2)
        wires.run(n, "Metal3", xs, ys[0], xs, ys[1])
        for y in ys:
            wires.turn(n, xs, y)

    # the channel's supplies out to both rings, the bias's rails west to them
    for n in ("avdd", "vss"):
        x0, y0, x1, y1 = channel[n]
        west, east = sides[n]["west"], sides[n]["east"]
        box(top, "Metal2", west[0] + 0.5, y0, x0 + 0.5, y1)
        box(top, "Metal2", x1 - 0.5, y0, east[2] - 0.5, y1)
        strap(top, west, y0, y1)
        strap(top, east, y0, y1)
        rx0, ry0, rx1, ry1 = bias.under(n, "Metal2")
        box(top, "Metal2", west[0] + 0.5, ry0, rx0 + 0.5, ry1)
        strap(top, west, ry0, ry1)
    # vcm and out east to their pins, widened where the channel's other tracks have ended
    xe = sides["avdd"]["east"][2]
    xw = max(channel[n][2] for n in channel if n not in ("avdd", "vss")) + 1.0
    for n, (grow_down, grow_up) in (("out", OUT_WIDE), ("vcm", VCM_WIDE)):
        x0, y0, x1, y1 = channel[n]
        w0, w1 = y0 - grow_down, y1 + grow_up
        box(top, "Metal2", x1 - 0.3, y0, xw + 0.5, y1)
        box(top, "Metal2", xw, w0, xe, w1)
        pins[n] = ("Metal2", (xe - 1.0, w0, xe, w1))

    # logic strip: the shifters' rails joined and carried west to the rings
    row = [shifters[i] for i in STRIP]
    right = max(s.bbox().right for s in row)
    for n in ("avdd", "vss"):
        x0, y0, x1, y1 = row[0].under(n, "Metal2")
        box(top, "Metal2", sides[n]["west"][0] + 0.5, y0, right - 0.3, y1)
        strap(top, sides[n]["west"], y0, y1)
    # the buffers' rails joined along the row
    bufs = [buffers[i] for i in STRIP]
    bx0 = min(b.bbox().left for b in bufs) - 1.0
    bx1 = max(b.bbox().right for b in bufs) + 1.0
    for y0, y1 in ((-0.22, 0.22), (3.56, 4.0)):
        box(top, "Metal1", bx0, buffer_y + y0, bx1, buffer_y + y1)
    # each buffer's X down into its shifter's in
    for inst in STRIP:
        n = net(inst, "in")
        x, y = buffers[inst].at(1.45, 2.6)
        box(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(top, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        wires.run(n, "Metal3", x, y, x, strip_top)
        wires.turn(n, x, y)
    # dvdd: a bus over the shifters' dvdd stubs, up through the buffers' rail to its pin
    yn = sides["avdd"]["north"][3]
    ybus = strip_top + 1.2
    xd = bx1 + 1.0 + DVDD_W / 2
    for s in row:
        x, y = s.pin("dvdd")
        wires.run("dvdd", "Metal3", x, y, x, ybus)
        wires.turn("dvdd", x, ybus)
    stubs = [s.pin("dvdd")[0] for s in row] + [xd]
    wires.run("dvdd", "Metal2", min(stubs), ybus, max(stubs), ybus)
    wires.add("dvdd", "Metal2", xd - DVDD_W / 2, ybus - 0.15, xd + DVDD_W / 2, yn)
    box(top, "Metal1", bx1 - 0.5, buffer_y + 3.56, xd + DVDD_W / 2, buffer_y + 4.0)
    via_array(top, "Via1", 0.19, 0.48, xd - DVDD_W / 2 + 0.1, buffer_y + 3.6, xd + DVDD_W / 2 - 0.1, buffer_y + 3.96)
    pins["dvdd"] = ("Metal2", (xd - DVDD_W / 2, yn - 1.0, xd + DVDD_W / 2, yn))
    # logic pins straight up from each buffer's A
    for inst in STRIP:
        n = net(BUFFER_OF[inst], "a")
        x, y = buffers[inst].at(0.4825, 2.095)
        box(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        wires.add(n, "Metal2", x - 0.15, y - 0.15, x + 0.15, yn)
        pins[n] = ("Metal2", (x - 0.15, yn - 1.0, x + 0.15, yn))
    # the strip's guard ring, tied to the buffers' vss rail and the shifters' vss rail
    gx0 = min(s.bbox().left for s in row) - 3.0
    gx1 = max(s.bbox().right for s in row) + 3.0
    gy0 = below - 3.0
    gy1 = buffer_y + 3.78 + 2.0
    ring(art, top, gx0, gy0, gx1, gy1)
    box(top, "Metal1", gx0 + 0.1, buffer_y - 0.22, bx0 + 0.5, buffer_y + 0.22)
    _, vy0, _, vy1 = row[0].under("vss", "Metal2")
    via_array(top, "Via1", 0.19, 0.48, gx0 + 0.15, vy0 + 0.1, gx0 + 0.85, vy1 - 0.1)

    # references
    straps = {n: core.under(n, "Metal2") for n in ("vrefp", "vrefn")}
    tracks = reference_tracks(top, sides["avdd"]["west"][0], straps)
    for n, (pin, ohms) in tracks.items():
        pins[n] = ("Metal4", pin)
        print("%s track %.2f ohm" % (n, ohms))
    assert abs(tracks["vrefp"][1] - tracks["vrefn"][1]) < 1.0, tracks
    check_charge_deck(tracks)

    # supplies as the rings' west and east sides
    for n in ("avdd", "vss"):
        pins[n] = ("TopMetal1", sides[n]["west"], sides[n]["east"])
    wires.check()
    missing = [p for p in NET["audiodac"]["ports"] if p not in pins]
    assert not missing, ("ports with no pin", missing)
    for p, (layer, first, *rest) in pins.items():
        label(top, layer, p, (first[0] + first[2]) / 2, (first[1] + first[3]) / 2)
    return top, pins


def write_lef(top, pins, path):
    """The macro's abstract: its size, each pin on its metal, every metal layer obstructed
    outside the pins."""
    size = top.dbbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO audiodac", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN audiodac 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (size.width(), size.height()), "  SYMMETRY X Y ;"]
    cut = {}
    for p in NET["audiodac"]["ports"]:
        layer, *boxes = pins[p]
        lines += ["  PIN %s" % p, "    DIRECTION %s ;" % DIRECTION[p], "    USE %s ;" % USE.get(p, "SIGNAL"),
                  "    PORT", "      LAYER %s ;" % layer]
        for b in boxes:
            lines.append("        RECT %.3f %.3f %.3f %.3f ;" % b)
            cut.setdefault(layer, pya.Region())
            cut[layer].insert(pya.Box(*[art.dbu(v) for v in b]))
        lines += ["    END", "  END %s" % p]
    lines.append("  OBS")
    outline = pya.Region(pya.Box(0, 0, art.dbu(size.width()), art.dbu(size.height())))
    for layer in METALS:
        lines.append("    LAYER %s ;" % layer)
        free = outline - cut.get(layer, pya.Region())
        pieces = [t.bbox() for poly in free.each_merged()
                  for t in poly.decompose_trapezoids(pya.Polygon.TD_htrapezoids)]
        for b in sorted(pieces, key=lambda b: (b.bottom, b.left)):
            lines.append("      RECT %.3f %.3f %.3f %.3f ;" % (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    lines += ["  END", "END audiodac", "", "END LIBRARY", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


def main():
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    top, pins = draw()
    # origin at the lower left corner of the outer ring
    bb = top.dbbox()
    shift = pya.DTrans(pya.DVector(-bb.left, -bb.bottom))
    top.transform(shift)
    moved = {}
    for p, (layer, *boxes) in pins.items():
        moved[p] = (layer,) + tuple(tuple(round(v, 3) for v in (b[0] - bb.left, b[1] - bb.bottom,
                                                                 b[2] - bb.left, b[3] - bb.bottom)) for b in boxes)
    ly.write(OUT)
    write_lef(top, moved, LEF)
    print("wrote", OUT, LEF, "%.2f x %.2f um" % (top.dbbox().width(), top.dbbox().height()))
    if PNG:
        picture(OUT, PNG, "layout/audiodac.py from build/layout/*.gds")


main()
