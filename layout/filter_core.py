# filter_core layout from the kit's SG13_dev pcells, at the sizes in circuits/*.sp
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/filter_core.py
# from the project root writes build/layout/filter_core.gds. -rd cell=opamp (res_array,
# cap_array) draws one sub-cell alone, -rd out=FILE names the GDS, and -rd png=FILE also
# writes a picture of it.

import os
import re
import sys
from functools import partial

import pya

sys.path[:0] = [os.path.join(os.getcwd(), "layout"), os.path.join(os.getcwd(), "tools")]
import netlist  # noqa: E402
from primitives import Drawing, new_layout, picture  # noqa: E402
from blocks import Block, Channels, fmt, spread_stubs  # noqa: E402
import blocks as device_blocks  # noqa: E402

CELL = globals().get("cell", "filter_core")
OUT = globals().get("out", "build/layout/filter_core.gds")
PNG = globals().get("png")

ly = new_layout()
art = Drawing(ly, grid=5)
box, label, via_array, stack, snap = art.box, art.label, art.via_array, art.stack, art.snap
mos, rppd_block, cmim_block, ring = (partial(f, art) for f in (
    device_blocks.mos, device_blocks.rppd_block, device_blocks.cmim_block, device_blocks.ring))

NET = netlist.read("circuits/filter_core.sp")


def draw_opamp():
    sub = NET["opamp"]
    inst = {i["name"]: i for i in sub["instances"]}
    used = set()

    def dev(name, **kw):
        used.add(name)
        i = inst[name]
        m = int(i["params"].get("m", "1"))
        if m == 1:
            return [mos(i, **kw)]
        return [mos(i, name="%s_%d" % (name, k), **kw) for k in range(m)]

    def split(name, n):
        # a device as n equal parts in parallel, each its share of the fingers
        i = inst[name]
        used.add(name)
        ng = int(i["params"].get("ng", "1"))
        w = netlist.number(i["params"]["w"])
        png = ng // n if ng % n == 0 else ng
        return [mos(i, name="%s_%d" % (name, k), w=w / n, ng=png) for k in range(n)]

    def groups(name, most):
        # the fewest parts, two a row, with at most `most` fingers a part
        ng = int(inst[name]["params"].get("ng", "1"))
        for k in range(1, 5):
            if ng % (2 * k) == 0 and ng // (2 * k) <= most:
                return k
        return 1

    def dummy(name, tag, net, fingers=2):
        i = inst[name]
        ng = int(i["params"].get("ng", "1"))
        wf = netlist.number(i["params"]["w"]) / ng
        return mos(i, name="%s_dummy_%s" % (name, tag), w=wf * fingers, ng=fingers, dummy_net=net)

    c = ly.create_cell("opamp")
    rt = Channels(art, c, sub["ports"], exit="top")
    # nmos mirror m3 m4 in common centroid, a b b a in each row, dummies at the ends;
    # the power-down pulls beside it
    k = groups("xm3", 4)
    a3, a4 = split("xm3", 2 * k), split("xm4", 2 * k)
    for r in range(k):
        row = [dummy("xm3", "l%d" % r, "vss", 1), a3[2 * r], a4[2 * r], a4[2 * r + 1], a3[2 * r + 1],
               dummy("xm3", "r%d" % r, "vss", 1)]
        if r == 0:
            row += dev("xpd1") + dev("xpd2") + dev("xpdn")
        rt.row(row)
    # second stage nmos, rz next to m6 on n2, cc beside them
    row1 = dev("xm6") + dev("xs6") + dev("xm6r") + dev("xsn2") + dev("xpdr")
    passive = []
    caps = {}
    for n, i in inst.items():
        p = i["params"]
        if i["model"] == "rppd":
            passive.insert(0, rppd_block(n, netlist.number(p["w"]), netlist.number(p["l"]), i["nodes"][0], i["nodes"][1]))
            used.add(n)
        elif i["model"] == "cap_cmim":
            caps.setdefault((i["nodes"][0], i["nodes"][1], p["w"], p["l"]), []).append(n)
            used.add(n)
    # parallel units of one capacitor in two bridged columns
    for (top, bot, w, l), names in caps.items():
        w, l = netlist.number(w), netlist.number(l)
        if len(names) == 1:
            passive.append(cmim_block(names[0], w, l, top, bot))
            continue
        half = (len(names) + 1) // 2
        pitch = l * 1e6 + 1.2 + 3.0
        for k, part in enumerate((names[:half], names[half:])):
            passive.append(cap_column("%s_col%d" % (names[0], k), w, l, [(top, bot)] * len(part), pitch))
    rest_n = [n for n, i in inst.items() if n not in used and "nmos" in i["model"]]
    for n in rest_n:
        row1 += dev(n)
    rt.row(row1[:1] + passive + row1[1:])
    # output pmos and its switches
    row2 = dev("xm7") + dev("xs7") + dev("xm7r") + dev("xs7r")
    rt.row(row2)
    # bias pmos and any pmos not named above
    row3 = dev("xmpb") + dev("xmtl") + dev("xmpo") + dev("xpub") + dev("xpuo")
    rest_p = [n for n, i in inst.items() if n not in used and "pmos" in i["model"]
              and n not in ("xm1", "xm2")]
    for n in rest_p:
        row3 += dev(n)
    rt.row(row3)
    # input pair: each device in interdigitated parts, a b over b a (b a over a b in the next
    # pair of rows), dummies at each end, its own well on tail, a guard ring round it
    tail = inst["xm1"]["nodes"][2]
    k = groups("xm1", 40)
    pa, pb = split("xm1", 2 * k), split("xm2", 2 * k)
    left = [n for n in inst if n not in used]
    assert not left, ("opamp devices not placed", left)
    rng = 3.0
    pair = []
    for r in range(2 * k):
        first = pa if (r % 4) in (0, 3) else pb
        second = pb if first is pa else pa
        row = [dummy("xm1", "l%d" % r, tail), first.pop(0), second.pop(0), dummy("xm1", "r%d" % r, tail)]
        pair.append(rt.row(row, x0=rng + 1.5, pad_below=rng + 1.5 if r == 0 else 0.0,
                           pad_above=rng + 1.5 if r == 2 * k - 1 else 0.0))
    lo, hi = pair[0], pair[-1]
    px0 = rt.rows[lo]["blocks"][0][1]
    px1 = max(rt.rows[k]["x1"] for k in pair)
    xv = px1 + rng - 0.5
    rt.extra.append((lo, "vss", xv))
    rt.build()
    # wells: one over each avdd pmos row, the pair's own on tail
    for row in rt.rows[:lo]:
        blocks = row["blocks"]
        if all(b.kind == "p" for b, _ in blocks):
            hmax = max(b.h for b, _ in blocks)
            box(c, "NWell", blocks[0][1], row["y"] - 0.7, blocks[-1][1] + blocks[-1][0].w, row["y"] + hmax)
    y0 = rt.rows[lo]["y"]
    y1 = rt.rows[hi]["y"] + max(b.h for b, _ in rt.rows[hi]["blocks"])
    box(c, "NWell", px0, y0 - 0.7, px1, y1)
    box(c, "ThickGateOx", px0, y0 - 0.7, px1, y1)
    gx0, gy0, gx1, gy1 = px0 - rng, y0 - 0.7 - rng, px1 + rng, y1 + rng
    ring(c, gx0, gy0, gx1, gy1)
    # the ring's vss tie, a stub from its corner down to the vss track under the pair
    yv = rt.track_y[lo]["vss"]
    box(c, "Metal1", xv - 0.4, gy0 + 0.1, xv + 0.4, gy0 + 0.9)
    via_array(c, "Via1", 0.19, 0.48, xv - 0.3, gy0 + 0.2, xv + 0.3, gy0 + 0.8)
    box(c, "Metal2", xv - 0.4, gy0 + 0.1, xv + 0.4, gy0 + 0.9)
    rt.via2(xv, gy0 + 0.5)
    box(c, "Metal3", xv - 0.15, yv - 0.15, xv + 0.15, gy0 + 0.5)
    rt.via2(xv, yv)
    return rt


def res_units():
    # the 22 units as legs: each leg a chain of units from its first node
    sub = NET["res_array"]
    units = [i for i in sub["instances"] if i["model"] == "rppd"]
    legs = {}
    for u in units:
        leg = re.match(r"x(r\d)", u["name"]).group(1)
        legs.setdefault(leg, []).append(u)
    return sub, legs


def draw_res_array():
    sub, legs = res_units()
    w = netlist.number(legs["r1"][0]["params"]["w"])
    l = netlist.number(legs["r1"][0]["params"]["l"])
    vss = sub["ports"][-1]
    # pairs of neighbouring units, nested about the centre, so every leg's centroid is the
    # array's: r1 outermost with its first unit next to the switch, the two-unit leg in the middle
    order = sorted(legs, key=lambda k: (len(legs[k]) == 2, k != "r1", k))
    n = sum(len(v) for v in legs.values())
    slots = [None] * n
    k = 0
    for leg in order:
        us = legs[leg]
        if len(us) == 2:
            mid = n // 2 - 1
            slots[mid], slots[mid + 1] = us[0], us[1]
            continue
        assert len(us) == 4, leg
        slots[2 * k], slots[2 * k + 1] = us[0], us[1]
        slots[n - 2 - 2 * k], slots[n - 1 - 2 * k] = us[2], us[3]
        k += 1
    assert all(slots), "res_array slots"
    ends = []
    for u in slots:
        us = legs[re.match(r"x(r\d)", u["name"]).group(1)]
        idx = us.index(u)
        assert idx == 0 or us[idx - 1]["nodes"][1] == u["nodes"][0], ("leg not a chain", u["name"])
        # even units of a leg run bottom to top, odd ones top to bottom
        a, b_ = u["nodes"][0], u["nodes"][1]
        ends.append((a, b_) if idx % 2 == 0 else (b_, a))
    # a top end shared with a neighbour is a Metal1 jumper, any other comes down to the channel
    jumper = [j for j in range(n - 1) if ends[j][1] == ends[j + 1][1]]
    joined = set(jumper) | set(j + 1 for j in jumper)
    blocks = [rppd_block("res_dummy_l", w, l, vss, vss, top_pin=True)]
    for j, u in enumerate(slots):
        blocks.append(rppd_block(u["name"], w, l, ends[j][0], ends[j][1], top_pin=j not in joined))
    blocks.append(rppd_block("res_dummy_r", w, l, vss, vss, top_pin=True))
    tapb = Block(art, "res_tap", 3.0, blocks[0].h)
    tap = art.pcell("ptap1", {"w": "1u", "l": fmt((blocks[0].h - 2.0) * 1e-6)})
    art.place(tapb.cell, tap, 1.0, 1.0)
    box(tapb.cell, "Metal1", 1.1, 1.0, 1.9, 2.0)
    via_array(tapb.cell, "Via1", 0.19, 0.48, 1.1, 1.1, 1.9, 1.9)
    box(tapb.cell, "Metal2", 1.0, 1.05, 2.0, 1.95)
    tapb.pin(vss, 1.0, 2.0, 1.05, 1.95)
    spread_stubs(tapb)
    c = ly.create_cell("res_array")
    rt = Channels(art, c, sub["ports"], exit="bottom")
    rt.row([tapb] + blocks + [tapb], gap=1.0)
    rt.build()
    row = rt.rows[0]
    placed = row["blocks"][2:-2]
    for j in jumper:
        (b1, x1), (b2, x2) = placed[j], placed[j + 1]
        p1, p2 = b1.pads[1], b2.pads[1]
        box(c, "Metal1", x1 + p1[0], row["y"] + p1[1], x2 + p2[2], row["y"] + p1[3])
    return rt


def cap_column(name, w, l, units, pitch):
    # a column of cap_cmim units bottom up, a unit a (top net, bottom net) or None for a dummy;
    # active units share Metal5 and TopMetal1 bridges, pins at the foot on Metal3
    plate = w * 1e6 + 1.2
    b = Block(art, name, plate, 6.0 + len(units) * pitch)
    c = b.cell
    pc = art.pcell("cmim", {"w": fmt(w), "l": fmt(l)})
    bb = pc.bbox()
    x0, xr = 0.0, plate
    ys = []
    for k, u in enumerate(units):
        y = 6.0 + k * pitch
        ys.append(y)
        art.place(c, pc, x0 - bb.left / 1000.0, y - bb.bottom / 1000.0)
    gap = pitch - plate
    nets = [u for u in units if u]
    for k in range(len(units) - 1):
        y1, y2 = ys[k] + plate, ys[k + 1]
        if units[k] and units[k + 1]:
            box(c, "Metal5", x0 + 1.0, y1 - 0.5, x0 + 9.0, y2 + 0.5)
            box(c, "TopMetal1", plate / 2 - 4.0, y1 - 1.0, plate / 2 + 4.0, y2 + 1.0)
        elif not units[k] and not units[k + 1]:
            dummy_short(c, plate / 2, y1, y2)
    if not units[-1]:
        dummy_short(c, plate / 2, ys[-1] + plate, ys[-1] + plate + 2.5, join=False)
    top, bot = nets[0] if nets else ("vss", "vss")
    if units[0]:
        box(c, "Metal5", x0, 1.0, x0 + 3.0, 6.2)
        stack(c, x0, 1.0, x0 + 3.0, 1.9, "Metal3", "Metal5")
        b.pins.append({"net": bot, "xs": x0 + 1.5, "y0": 1.45, "y1": 1.45, "layer": "Metal3", "side": "below"})
        box(c, "TopMetal1", xr - 3.0, 1.0, xr, 6.0 + 1.5)
        stack(c, xr - 3.0, 1.0, xr, 3.0, "Metal5", "TopMetal1")
        stack(c, xr - 3.0, 1.0, xr, 1.9, "Metal3", "Metal5")
        b.pins.append({"net": top, "xs": xr - 1.5, "y0": 1.45, "y1": 1.45, "layer": "Metal3", "side": "below"})
    else:
        box(c, "Metal5", plate / 2 - 1.5, 1.0, plate / 2 + 1.5, 6.2)
        stack(c, plate / 2 - 1.5, 1.0, plate / 2 + 1.5, 1.9, "Metal3", "Metal5")
        b.pins.append({"net": "vss", "xs": plate / 2, "y0": 1.45, "y1": 1.45, "layer": "Metal3", "side": "below"})
    b.unit_y = ys
    return b


def dummy_short(c, xc, y1, y2, join=True):
    # a dummy's plates joined through TopVia1 outside the MIM, and to the next dummy's
    box(c, "Metal5", xc - 3.0, y1 - 0.5, xc + 3.0, y2 + (0.5 if join else 0.0))
    box(c, "TopMetal1", xc - 3.0, y1 - 1.0, xc + 3.0, y2 + (1.0 if join else 0.0))
    via_array(c, "TopVia1", 0.42, 0.90, xc - 2.5, y1 + 0.5, xc + 2.5, y2 - 0.5)


def draw_cap_array():
    sub = NET["cap_array"]
    units = [i for i in sub["instances"] if i["model"] == "cap_cmim"]
    size = (units[0]["params"]["w"], units[0]["params"]["l"])
    w, l = netlist.number(size[0]), netlist.number(size[1])
    rows = 5
    groups = {}
    extra = []
    for u in units:
        if (u["params"]["w"], u["params"]["l"]) == size:
            groups.setdefault((u["nodes"][0], u["nodes"][1]), []).append(u)
        else:
            extra.append(u)
    cols = {}
    for key, us in groups.items():
        if len(us) % rows:
            extra += us
        else:
            cols[key] = len(us) // rows
    # columns of c1 and c2 in turn, a dummy column at each end and a dummy unit on every column
    order = []
    while any(cols.values()):
        for key in list(cols):
            if cols[key]:
                order.append(key)
                cols[key] -= 1
    pitch = w * 1e6 + 1.2 + 3.0
    # capacitors of other sizes stand alone left of the array, next to the ports
    blocks = []
    for u in extra:
        p = u["params"]
        blocks.append(cmim_block(u["name"], netlist.number(p["w"]), netlist.number(p["l"]), u["nodes"][0], u["nodes"][1]))
    blocks.append(cap_column("cap_dummy_l", w, l, [None] * (rows + 1), pitch))
    for k, key in enumerate(order):
        blocks.append(cap_column("cap_col%d" % k, w, l, [key] * rows + [None], pitch))
    blocks.append(cap_column("cap_dummy_r", w, l, [None] * (rows + 1), pitch))
    c = ly.create_cell("cap_array")
    rt = Channels(art, c, sub["ports"], exit="bottom")
    rt.row(blocks, gap=3.0)
    rt.build()
    # the top dummies joined along the row
    row = rt.rows[0]
    cb = [(b, x) for b, x in row["blocks"] if hasattr(b, "unit_y")]
    for (b1, x1), (b2, x2) in zip(cb, cb[1:]):
        y = row["y"] + b1.unit_y[-1] + (w * 1e6 + 1.2) / 2
        box(c, "Metal5", x1 + b1.w - 0.5, y - 3.0, x2 + 0.5, y + 3.0)
    return rt


def cell_block(ch, mapping):
    # a drawn sub-cell as a block of the level above, its ports renamed to the nets there
    b = Block.__new__(Block)
    b.cell = ch.cell
    b.w = ch.width - ch.trunk_left
    b.h = ch.height
    b.x_origin = -ch.trunk_left
    b.kind = None
    b.pins = []
    for p in ch.pins_out:
        b.pins.append({"net": mapping[p["net"]], "xs": p["x"] - ch.trunk_left, "y0": p["y"], "y1": p["y"],
                       "layer": "Metal3", "side": "below" if ch.exit == "bottom" else "above"})
    return b


def switch_block(mapping):
    # the switch from layout/dac_switch.py; its ports found from its labels
    import dac_switch
    cell = dac_switch.draw(ly)
    labels = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s_ in cell.shapes(li).each():
            if s_.is_text():
                labels[s_.text_string] = (info.layer, s_.text_pos.x / 1000.0, s_.text_pos.y / 1000.0)
    bb = cell.bbox()
    x0, y0 = 3.5 - bb.left / 1000.0, 2.0 - bb.bottom / 1000.0
    b = Block(art, "dac_switch_place", bb.width() / 1000.0 + 6.0, bb.height() / 1000.0 + 2.0)
    b.kind = None
    c = b.cell
    art.place(c, cell, x0, y0)
    ports = NET["dac_switch"]["ports"]
    b.labels = {}
    for p in ports:
        layer, x, y = labels[p]
        b.labels[mapping[p]] = (layer, x + x0, y + y0)
    def under(net):
        # the metal shape that carries a port's label, in the placed cell's frame
        layer, x, y = labels[net]
        it = cell.begin_shapes_rec(ly.layer(layer, 0))
        pt = pya.Point(art.dbu(x), art.dbu(y))
        while not it.at_end():
            r = it.shape().bbox().transformed(it.trans())
            if r.contains(pt):
                return (r.left / 1000.0 + x0, r.bottom / 1000.0 + y0, r.right / 1000.0 + x0, r.top / 1000.0 + y0)
            it.next()
        raise RuntimeError("dac_switch label %s is on no metal" % net)

    names = {8: "Metal1", 10: "Metal2", 30: "Metal3"}
    # sw out of its shape's right end and down
    sx0, sy0, sx1, sy1 = under("sw")
    layer = names[labels["sw"][0]]
    yw = snap((sy0 + sy1) / 2)
    xsw = x0 + bb.right / 1000.0 + 1.0
    h = min(0.3, (sy1 - sy0) / 2)
    box(c, layer, sx1 - 0.3, yw - h, xsw + 0.3, yw + h)
    stack(c, xsw - 0.3, yw - 0.3, xsw + 0.3, yw + 0.3, layer, "Metal3")
    b.pins.append({"net": mapping["sw"], "xs": xsw, "y0": yw, "y1": yw, "layer": "Metal3", "side": "below"})
    # rails out of their shapes' left ends and down
    for k, net in enumerate(("avdd", "vss")):
        rx0, ry0, rx1, ry1 = under(net)
        layer = names[labels[net][0]]
        yr = snap((ry0 + ry1) / 2)
        h = min(0.4, (ry1 - ry0) / 2)
        xp = 1.0 + k * 1.6
        box(c, layer, xp - 0.6, yr - h, rx0 + 0.3, yr + h)
        stack(c, xp - 0.6, yr - 0.4, xp + 0.6, yr + 0.4, layer, "Metal3")
        b.pins.append({"net": mapping[net], "xs": xp, "y0": yr, "y1": yr, "layer": "Metal3", "side": "below"})
    return b


def draw_filter_core():
    core = NET["filter_core"]
    insts = {i["name"]: i for i in core["instances"]}

    def mapping(name):
        i = insts[name]
        return dict(zip(NET[i["model"]]["ports"], i["nodes"]))

    oa = draw_opamp()
    res = draw_res_array()
    cap = draw_cap_array()
    sw = switch_block(mapping("xsw"))
    top = ly.create_cell("filter_core")
    # virtual grounds and out next to the op-amps, sw on the top track by its two ends,
    # shielded from them by the supply tracks
    rt = Channels(art, top, [], exit="bottom", first=["x1", "x3", "x2", "out", "v1", "v3", "vcm"],
                last=["avdd", "vss", "sw"])
    rt.row([cell_block(oa, mapping(n)) for n in ("xoa1", "xoa3", "xoa2")], gap=6.0)
    rt.row([sw, cell_block(res, mapping("xres")), cell_block(cap, mapping("xcap"))], gap=6.0)
    rt.build()
    # ports in the schematic's order: on their track, or where the switch labels them
    swx = [x for b, x in rt.rows[1]["blocks"] if b is sw][0]
    swy = rt.rows[1]["y"]
    for p in core["ports"]:
        if p in rt.tracks:
            x0, x1, y = rt.tracks[p][0]
            label(top, "Metal2", p, x0 + 0.2, y)
        else:
            layer, x, y = sw.labels[p]
            name = {8: "Metal1", 10: "Metal2", 30: "Metal3"}[layer]
            label(top, name, p, x + swx, y + swy)
    return top


def main():
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    if CELL == "filter_core":
        top = draw_filter_core()
    else:
        rt = {"opamp": draw_opamp, "res_array": draw_res_array, "cap_array": draw_cap_array}[CELL]()
        top = rt.cell
        for p in NET[CELL]["ports"]:
            pin = [q for q in rt.pins_out if q["net"] == p][0]
            label(top, "Metal3", p, pin["x"], pin["y"] + (0.2 if rt.exit == "bottom" else -0.2))
    ly.write(OUT)
    print("wrote", OUT, top.name, top.bbox())
    if PNG:
        picture(OUT, PNG, "layout/filter_core.py from circuits/*.sp")


main()
