# bias layout from the kit's SG13_dev pcells, at the sizes in circuits/bias.sp
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py
# from the project root writes build/layout/bias.gds; -rd out=FILE names the GDS.

import math
import os
import sys
from functools import partial

sys.path[:0] = [os.path.join(os.getcwd(), "layout"), os.path.join(os.getcwd(), "tools")]
import netlist  # noqa: E402
from primitives import Drawing, new_layout  # noqa: E402
from blocks import Channels  # noqa: E402
import blocks as device_blocks  # noqa: E402

OUT = globals().get("out", "build/layout/bias.gds")

ly = new_layout()
art = Drawing(ly, grid=5)
box, label, stack = art.box, art.label, art.stack
mos, rppd_block, cmim_block, ring = (partial(f, art) for f in (
    device_blocks.mos, device_blocks.rppd_block, device_blocks.cmim_block, device_blocks.ring))

SUB = netlist.read("circuits/bias.sp")["bias"]
INST = {i["name"]: i for i in SUB["instances"]}
OUTPUTS = ["xo1", "xo2", "xo3", "xo4", "xo5", "xo6"]
RING = 3.0          # guard ring clearance
LINE = 0.6          # output line width on Metal4
POLY_SPACE = 0.18e-6  # the rppd pcell's default space between stripes


def units(name):
    # one block a unit of m
    inst = INST[name]
    m = int(inst["params"].get("m", "1"))
    if m == 1:
        return [mos(inst)]
    return [mos(inst, name="%s_%d" % (name, k)) for k in range(m)]


def split(name, n):
    # a device as n parts in parallel, each its share of the fingers
    inst = INST[name]
    ng = int(inst["params"].get("ng", "1"))
    w = netlist.number(inst["params"]["w"])
    assert ng % n == 0, (name, ng, n)
    return [mos(inst, name="%s_%d" % (name, k), w=w / n, ng=ng // n) for k in range(n)]


def dummy(name, tag, net):
    # one finger of the device, every terminal on net
    inst = INST[name]
    finger = netlist.number(inst["params"]["w"]) / int(inst["params"].get("ng", "1"))
    return mos(inst, name="%s_dummy_%s" % (name, tag), w=finger, ng=1, dummy_net=net)


def bent(name, longest):
    # rppd in an even number of stripes no longer than longest, so both ends sit at the foot.
    # LVS measures each bend as 2 w + ps of length, so the stripes are shorter by that. The kit's
    # model counts a bend as only 2 w / 1.85 + ps, so a bent resistor simulates about 0.9 w a bend low.
    inst = INST[name]
    w, l = netlist.number(inst["params"]["w"]), netlist.number(inst["params"]["l"])
    stripes = math.ceil(l / longest / 2) * 2
    bend = 2 * w + POLY_SPACE
    stripe = round((l - (stripes - 1) * bend) / stripes * 1e8) * 1e-8
    return rppd_block(name, w, stripe, inst["nodes"][0], inst["nodes"][1], bends=stripes - 1)


def halves(name):
    # rppd in two straight halves joined at the top, since a bend would lower the reference
    # resistor and raise every output current with it
    inst = INST[name]
    w, l = netlist.number(inst["params"]["w"]), netlist.number(inst["params"]["l"])
    ends = inst["nodes"][:2]
    return [rppd_block("%s_%d" % (name, k), w, l / 2, net, net, top_pin=False) for k, net in enumerate(ends)]


def shift(row, dx):
    # a row's blocks moved right by dx
    row["blocks"] = [(b, x + dx) for b, x in row["blocks"]]
    row["x1"] += dx


def draw_bias():
    c = ly.create_cell("bias")
    rt = Channels(art, c, ["en", "en_b"], exit="bottom")
    # soft-start capacitor with its resistor bent beside it, the reference resistor in two halves
    # and the power-down pulls, off the matched rows
    cap = INST["xcss"]
    css = cmim_block("xcss", netlist.number(cap["params"]["w"]), netlist.number(cap["params"]["l"]),
                     cap["nodes"][0], cap["nodes"][1])
    reference = halves("xr")
    row_passive = rt.row([css, bent("xrss", (css.h - 10.0) * 1e-6)] + reference + units("xpdo") + units("xpdn"))
    # supply rails under the passives
    for net in device_blocks.POWER:
        rt.extra.append((row_passive, net, 0.0))
    # pmos mirror a c b b c a with dummies, the replica c inside, its power-down and the start-up
    # beside it. The start-up nmos sit next to the pull-up, so that st keeps to one short track:
    # the weak pull-up charges it, and its wiring delays the kick.
    mpa, mpb, mpc = split("xmpa", 2), split("xmpb", 2), split("xmpc", 2)
    pmos_row = [dummy("xmpa", "l", "avdd"), mpa[0], mpc[0], mpb[0], mpb[1], mpc[1], mpa[1],
                dummy("xmpa", "r", "avdd")]
    pmos_row += units("xpdp") + units("xsu1") + units("xsu2") + units("xsu3")
    row_p = rt.row(pmos_row + units("xpds") + units("xsdn") + units("xskk"))
    # nmos 1:4 in common centroid b b a b b inside a guard ring, dummies at the ends
    mnb = units("xmnb")
    matched = [dummy("xmna", "l", "vss"), mnb[0], mnb[1]] + units("xmna") + [mnb[2], mnb[3],
                                                                             dummy("xmna", "r", "vss")]
    pad = RING + 1.5
    row_n = rt.row(matched, x0=pad, pad_below=pad, pad_above=pad)
    # output mirrors in a row over the diode, dummies at the ends; drains leave on Metal4. Their
    # replica diode sits beside the 4x output, not inside it, since the Metal2 joining the 4x
    # output's parts would cross it.
    outs = {n: units(n) for n in OUTPUTS}
    mirror = [b for n in OUTPUTS for b in outs[n]]
    middle = mirror.index(outs["xo4"][0])
    out_row = ([dummy("xo1", "l", "vss")] + mirror[:middle] + units("xmnc") + mirror[middle:]
               + [dummy("xo6", "r", "vss")])
    drains = {}
    for n in OUTPUTS:
        for b in outs[n]:
            pin = [p for p in b.pins if p["net"] == INST[n]["nodes"][0]][0]
            b.pins.remove(pin)
            drains.setdefault(n, []).append((b, pin))
    row_o = rt.row(out_row)
    # the diode under the middle of the output row
    nrow = rt.rows[row_n]
    diode = [x + b.w / 2 for b, x in nrow["blocks"] if b.cell.name == "xmna"][0]
    middle = rt.rows[row_o]["x1"] / 2
    if middle > diode:
        shift(nrow, middle - diode)
    # ring tie to the vss track under the matched row
    px0 = nrow["blocks"][0][1]
    last, lx = nrow["blocks"][len(matched) - 1]
    px1 = lx + last.w
    xv = px1 + RING - 0.5
    rt.extra.append((row_n, "vss", xv))
    rt.build()

    # the reference resistor's halves joined on Metal1
    prow = rt.rows[row_passive]
    (r0, x0), (r1, x1) = [(b, x) for b, x in prow["blocks"] if b in reference]
    pad0, pad1 = r0.pads[1], r1.pads[1]
    box(c, "Metal1", x0 + pad0[0], prow["y"] + pad0[1], x1 + pad1[2], prow["y"] + pad0[3])
    # one well over the pmos of their row
    prow = rt.rows[row_p]
    pblocks = prow["blocks"][:len(pmos_row)]
    hmax = max(b.h for b, _ in pblocks)
    box(c, "NWell", pblocks[0][1], prow["y"] - 0.7, pblocks[-1][1] + pblocks[-1][0].w, prow["y"] + hmax)
    # guard ring round the matched nmos
    y0 = nrow["y"]
    y1 = y0 + max(b.h for b, _ in nrow["blocks"][:len(matched)])
    gx0, gy0, gx1, gy1 = px0 - RING, y0 - 0.7 - RING, px1 + RING, y1 + RING
    ring(c, gx0, gy0, gx1, gy1)
    stack(c, xv - 0.4, gy0 + 0.1, xv + 0.4, gy0 + 0.9, "Metal1", "Metal3")
    yv = rt.track_y[row_n]["vss"]
    box(c, "Metal3", xv - 0.15, yv, xv + 0.15, gy0 + 0.5)
    rt.via2(xv, yv)

    # output lines straight up to the top edge, the parts of one output joined on Metal2
    orow = rt.rows[row_o]
    place = {id(b): x for b, x in orow["blocks"]}
    height = rt.height
    for n in OUTPUTS:
        parts = drains[n]
        yd = orow["y"] + (parts[0][1]["y0"] + parts[0][1]["y1"]) / 2
        for (b1, p1), (b2, p2) in zip(parts, parts[1:]):
            box(c, "Metal2", place[id(b1)] + p1["x1"] - 0.1, orow["y"] + p1["y0"], place[id(b2)] + p2["x0"] + 0.1,
                orow["y"] + p2["y1"])
        b, p = parts[(len(parts) - 1) // 2]
        x = art.snap(place[id(b)] + p["xs"])
        stack(c, x - LINE / 2, yd - 0.2, x + LINE / 2, yd + 0.2, "Metal2", "Metal4")
        box(c, "Metal4", x - LINE / 2, yd - 0.2, x + LINE / 2, height)
        label(c, "Metal4", INST[n]["nodes"][0], x, height - 0.3)
    # en and en_b at the foot, avdd and vss as rails across it
    for p in rt.pins_out:
        label(c, "Metal3", p["net"], p["x"], p["y"] + 0.2)
    for net in device_blocks.POWER:
        y = rt.tracks[net][0][2]
        wt = device_blocks.TRACK_W[net]
        box(c, "Metal2", rt.trunk_left, y - wt / 2, rt.width, y + wt / 2)
        label(c, "Metal2", net, rt.trunk_left + 0.5, y)
    return c


def main():
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    top = draw_bias()
    ly.write(OUT)
    print("wrote", OUT, top.name, top.bbox())


main()
