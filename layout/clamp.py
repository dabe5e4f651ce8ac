# clamp layout from the kit's SG13_dev pcells, at the sizes in circuits/clamp.sp

import os
import sys
from functools import partial

sys.path[:0] = [os.path.join(os.getcwd(), "layout"), os.path.join(os.getcwd(), "tools")]
import netlist  # noqa: E402
from primitives import Drawing, new_layout  # noqa: E402
from blocks import Block, Channels, fmt, spread_stubs  # noqa: E402
import blocks as device_blocks  # noqa: E402

OUT = globals().get("out", "build/layout/clamp.gds")

ly = new_layout()
art = Drawing(ly, grid=5)
box, label, via_array = art.box, art.label, art.via_array
mos = partial(device_blocks.mos, art)

SUB = netlist.read("circuits/clamp.sp")["clamp"]
INST = {i["name"]: i for i in SUB["instances"]}

STRAP_GAP = 0.6       # between the source and drain straps
COLUMNS = 8           # Metal3 columns over the main switch, vcm and out in turn
COLUMN_W = 2.6
FILTER_COLUMN_W = 0.4  # x and v of the filter gates


def strapped_mos(inst):
    # One half of the main switch. The gate bar and the tap sit under the fingers, and two
    # wide Metal2 straps cross them, the source on the lower half and the drain on the upper,
    # each finger tied to its strap by a column of vias. Metal3 columns of the top cell take
    # both straps up to the cell's edge.
    d, g, s, bulk = inst["nodes"]
    p = inst["params"]
    pmos = "pmos" in inst["model"]
    ng = int(p.get("ng", "1"))
    pc = art.pcell("pmosHV" if pmos else "nmosHV",
                   {"w": fmt(netlist.number(p["w"])), "l": fmt(netlist.number(p["l"])), "ng": str(ng)})
    m1 = sorted([r.bbox() for r in pc.shapes(art.layer("Metal1")).each()], key=lambda r: r.left)
    poly = sorted([r.bbox() for r in pc.shapes(art.layer("GatPoly")).each()], key=lambda r: r.left)
    act = max([r.bbox() for r in pc.shapes(art.layer("Activ")).each()], key=lambda r: r.area())
    assert len(m1) == ng + 1 and len(poly) == ng, (inst["name"], len(m1), len(poly))
    wf = act.height() / 1000.0
    ya = 2.5
    xoff = 1.0 - act.left / 1000.0
    yoff = ya - act.bottom / 1000.0
    width = xoff + act.right / 1000.0 + 1.0
    height = ya + wf + 1.0
    b = Block(art, inst["name"], width, height)
    b.kind = "p" if pmos else "n"
    c = b.cell
    art.place(c, pc, xoff, yoff)
    X = lambda v: v / 1000.0 + xoff
    # tap along the bottom
    tap = art.pcell("ntap1" if pmos else "ptap1", {"w": fmt((width - 1.4) * 1e-6), "l": "1u"})
    art.place(c, tap, 0.7, 0.0)
    box(c, "Metal1", 0.7, 0.25, width - 0.7, 0.75)
    via_array(c, "Via1", 0.19, 0.48, 0.75, 0.3, width - 0.75, 0.7)
    box(c, "Metal2", 0.3, 0.3, width - 0.3, 0.7)
    b.pin(bulk, 0.3, width - 0.3, 0.3, 0.7)
    # gate fingers joined by a poly bar under the fingers
    px0, px1 = X(poly[0].left), X(poly[-1].right)
    box(c, "GatPoly", px0, ya - 0.78, px1, ya - 0.13)
    via_array(c, "Cont", 0.16, 0.40, px0 + 0.07, ya - 0.63, px1 - 0.07, ya - 0.33)
    box(c, "Metal1", min(px0, 0.3), ya - 0.70, max(px1, width - 0.3), ya - 0.26)
    via_array(c, "Via1", 0.19, 0.48, 0.4, ya - 0.66, width - 0.4, ya - 0.30)
    box(c, "Metal2", 0.3, ya - 0.70, width - 0.3, ya - 0.26)
    b.pin(g, 0.3, width - 0.3, ya - 0.70, ya - 0.26)
    # source strap on the lower half of the fingers, drain strap on the upper
    mid = ya + wf / 2
    b.straps = {s: (ya + 0.3, mid - STRAP_GAP / 2), d: (mid + STRAP_GAP / 2, ya + wf - 0.3)}
    sx0, sx1 = X(m1[0].left) - 0.2, X(m1[-1].right) + 0.2
    for net, (y0, y1) in b.straps.items():
        box(c, "Metal2", sx0, y0, sx1, y1)
    for k, r in enumerate(m1):
        y0, y1 = b.straps[s if k % 2 == 0 else d]
        xc = (X(r.left) + X(r.right)) / 2
        box(c, "Metal1", xc - 0.145, y0, xc + 0.145, y1)
        via_array(c, "Via1", 0.19, 0.48, xc - 0.095, y0 + 0.05, xc + 0.095, y1 - 0.05)
    b.span = (X(act.left), X(act.right))
    if pmos:
        box(c, "NWell", 0, -0.7, width, height)
    box(c, "ThickGateOx", 0, -0.7, width, height)
    spread_stubs(b)
    return b


def transmission_gate(name, n_inst, p_inst):
    # nmos and pmos side by side, their source bars and drain bars joined across the gap.
    # Only the gates and taps are pins, their stubs at the outer ends. The drain leaves
    # upwards on a Metal3 column in the middle of the gap, between two source columns, so
    # that it sees both gate bars alike and neither neighbour's stubs.
    nb = mos(n_inst, name=name + "_n")
    pb = mos(p_inst, name=name + "_p")
    gap = 2.0
    b = Block(art, name, nb.w + gap + pb.w, max(nb.h, pb.h))
    c = b.cell
    xp = nb.w + gap
    art.place(c, nb.cell, 0.0, 0.0)
    art.place(c, pb.cell, xp, 0.0)
    d, g, s, bulk = n_inst["nodes"]
    assert (p_inst["nodes"][0], p_inst["nodes"][2]) == (d, s), (name, "nmos and pmos not in parallel")
    centre = b.w / 2
    b.ends = {}
    for end, net, xs in (("source", s, (centre - 0.8, centre + 0.8)), ("drain", d, (centre,))):
        pn = [p for p in nb.pins if p["net"] == net][0]
        pp = [p for p in pb.pins if p["net"] == net][0]
        assert (pn["y0"], pn["y1"]) == (pp["y0"], pp["y1"]), (name, net)
        assert pn["x1"] < min(xs) - 0.3 and max(xs) + 0.3 < xp + pp["x0"], (name, "gap too narrow")
        box(c, "Metal2", pn["x1"] - 0.1, pn["y0"], xp + pp["x0"] + 0.1, pn["y1"])
        b.ends[end] = [(x, (pn["y0"] + pn["y1"]) / 2) for x in xs]
    # gate stubs outermost, tap stubs next to them
    stubs = ((nb, 0.0, (g, 0.55), (bulk, 1.25)),
             (pb, xp, (p_inst["nodes"][1], pb.w - 0.55), (p_inst["nodes"][3], pb.w - 1.25)))
    for block, x, *pins in stubs:
        for net, xs in pins:
            p = [q for q in block.pins if q["net"] == net][0]
            b.pins.append(dict(p, x0=p["x0"] + x, x1=p["x1"] + x, xs=x + xs))
    return b


def draw():
    # the two filter gates are one drawn cell placed twice, so they inject alike
    for a, b_ in (("xmn1", "xmn2"), ("xmp1", "xmp2")):
        assert (INST[a]["model"], INST[a]["params"]) == (INST[b_]["model"], INST[b_]["params"]), (a, b_)
    used = {"xmn1", "xmp1", "xmn2", "xmp2", "xmno", "xmpo"}
    gate = transmission_gate("clamp_gate", INST["xmn1"], INST["xmp1"])
    filters = [(INST[n]["nodes"][0], INST[n]["nodes"][2]) for n in ("xmn1", "xmn2")]
    # drivers, each inverter's pmos over its nmos. A driver wider than a finger of the
    # switch is drawn in two fingers, so that the row keeps the switch's height.
    finger = netlist.number(INST["xmno"]["params"]["w"]) / int(INST["xmno"]["params"]["ng"])
    chain = [("xmpn1", "xmnn1"), ("xmpn2", "xmnn2"), ("xmpp1", "xmnp1"), ("xmpp2", "xmnp2")]
    pmos_row, nmos_row = [], []
    for pn, nn in chain:
        used |= {pn, nn}
        for name, row in ((pn, pmos_row), (nn, nmos_row)):
            w = netlist.number(INST[name]["params"]["w"])
            row.append(mos(INST[name], ng=2 if w > finger else None))
    missing = [n for n in INST if n not in used]
    assert not missing, ("clamp devices not placed", missing)
    switch_n, switch_p = strapped_mos(INST["xmno"]), strapped_mos(INST["xmpo"])
    top = ly.create_cell("clamp")
    rt = Channels(art, top, ["clamp", "clamp_b"], exit="bottom")
    # the nmos drivers spread under the wider pmos ones, so that both halves of the switch
    # start at one x
    gap = 1.0 + (sum(b_.w for b_ in pmos_row) - sum(b_.w for b_ in nmos_row)) / len(nmos_row)
    rt.row(nmos_row + [switch_n], gap=gap)
    rt.row(pmos_row + [switch_p, gate, gate])
    rt.build()
    (_, xn), (_, xp) = rt.rows[0]["blocks"][-1], rt.rows[1]["blocks"][len(pmos_row)]
    assert abs(xn - xp) < 1e-6 and switch_n.span == switch_p.span, "switch halves not aligned"
    # out and vcm on Metal3 columns over both halves, tied to each half's strap of their
    # net, straight up to the top edge
    d, s = INST["xmno"]["nodes"][0], INST["xmno"]["nodes"][2]
    assert (INST["xmpo"]["nodes"][0], INST["xmpo"]["nodes"][2]) == (d, s)
    ytop = rt.height
    x0, x1 = switch_n.span
    pitch = (x1 - x0) / COLUMNS
    for k in range(COLUMNS):
        net = s if k % 2 == 0 else d
        cx0 = xn + x0 + k * pitch + (pitch - COLUMN_W) / 2
        cx1 = cx0 + COLUMN_W
        yb = rt.rows[0]["y"] + switch_n.straps[net][0]
        box(top, "Metal3", cx0, yb, cx1, ytop)
        for half, row in ((switch_n, rt.rows[0]), (switch_p, rt.rows[1])):
            y0, y1 = half.straps[net]
            via_array(top, "Via2", 0.19, 0.48, cx0 + 0.05, row["y"] + y0 + 0.05, cx1 - 0.05, row["y"] + y1 - 0.05)
        if k < 2:
            # the port on the first column of its net
            label(top, "Metal3", net, (cx0 + cx1) / 2, ytop - 0.3)
    # each filter gate's x and v straight up from its bars to the top edge
    places = [x for b_, x in rt.rows[1]["blocks"] if b_ is gate]
    for bx, nets in zip(places, filters):
        for net, end in zip(nets, ("drain", "source")):
            for xs, ys in gate.ends[end]:
                xc, yc = bx + xs, rt.rows[1]["y"] + ys
                rt.via2(xc, yc)
                art.track(top, "Metal3", xc, yc, xc, ytop, FILTER_COLUMN_W)
            label(top, "Metal3", net, xc, ytop - 0.3)
    # clamp and clamp_b at the bottom edge, the supplies on their tracks
    for pin in rt.pins_out:
        label(top, "Metal3", pin["net"], pin["x"], pin["y"] + 0.2)
    for net in ("vss", "avdd"):
        xa, xb, y = min(rt.tracks[net], key=lambda t: t[2])
        label(top, "Metal2", net, xa + 0.5, y)
    return top


def main():
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    top = draw()
    ly.write(OUT)
    print("wrote", OUT, top.name, top.dbbox())


main()
