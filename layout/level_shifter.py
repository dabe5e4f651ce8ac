import os
import sys

sys.path[:0] = [os.path.join(os.getcwd(), "layout"), os.path.join(os.getcwd(), "tools")]
import netlist  # noqa: E402
from primitives import Drawing, new_layout  # noqa: E402
from blocks import Channels, cmim_block, mos  # noqa: E402

# -rd cell=level_shifter_high draws the other variant, -rd out=FILE names the GDS
CELL = globals().get("cell", "level_shifter")
OUT = globals().get("out", "build/layout/%s.gds" % CELL)

GAP = 1.0
CAP_TAB = 1.84


def draw(ly, name):
    """One variant of the shifter in ly, from circuits/NAME.sp; returns its cell."""
    art = Drawing(ly, grid=5)
    sub = netlist.read("circuits/%s.sp" % name)[name]
    inst = {i["name"]: i for i in sub["instances"]}
    nodes = {n: i["nodes"] for n, i in inst.items()}
    used = set()

    def dev(n):
        used.add(n)
        return mos(art, inst[n], name="%s_%s" % (name, n))

    # latch nodes and the keeper's side
    a, b = nodes["xmn1"][0], nodes["xmn2"][0]
    held, kept_by = nodes["xmk"][0], nodes["xmk"][1]
    lifted = nodes["xcs"][1]
    avdd = nodes["xcs"][0]
    assert {held, kept_by} == {a, b} and lifted == kept_by, (name, held, kept_by, lifted)
    right = held == b
    out, outb = nodes["xmno"][0], nodes["xmnob"][0]
    inp, inb = nodes["xmni"][1], nodes["xmni"][0]
    dvdd, vss = nodes["xmpi"][2], nodes["xmni"][2]

    # input inverter at dvdd
    inverter = [dev("xmni"), dev("xmpi")]
    for block in inverter:
        for p in block.pins:
            if p["net"] != dvdd:
                p["side"] = "above"

    # The pull-downs and the nmos buffers share one channel with the pull-ups, the pmos
    # buffers and the cap, so that a and b each run on one track with no trunk. The keeper
    # stands beside the pull-down of the node it holds and the cap beside the pull-up
    # whose gate it lifts, where that node's track already runs.
    pair = [dev("xmn1"), dev("xmn2")]
    lower = [dev("xmno")] + pair + [dev("xmnob")]
    upper = [dev("xmpo"), dev("xmp1"), dev("xmp2"), dev("xmpob")]
    keeper = dev("xmk")
    cap = inst["xcs"]
    used.add("xcs")
    side = 3 if right else 1
    lower.insert(side, keeper)
    lift = cmim_block(art, "%s_xcs" % name, netlist.number(cap["params"]["w"]),
                      netlist.number(cap["params"]["l"]), avdd, lifted, tab=CAP_TAB)
    upper.insert(side, lift)
    for block in lower:
        for p in block.pins:
            if p["net"] not in (inp, inb, vss):
                p["side"] = "above"
    left = [n for n in inst if n not in used]
    assert not left, ("devices not placed", left)

    # Each block's stubs at four offsets about its centre, drain and gate at the two ends
    # with the rails between, so that no two signal stubs run side by side. The b side's
    # buffers and the keeper are mirrored: out and outb leave at the cell's two sides and
    # the keeper's gate stands next to the cap's pin on the same node.
    mirrored = (lower[-1], upper[-1], keeper)
    for block in inverter + lower + upper:
        if block.kind:
            bulk, source, drain, gate = block.pins
            order = [gate, bulk, source, drain] if block in mirrored else [drain, bulk, source, gate]
            for k, p in enumerate(order):
                p["xs"] = round(block.w / 2 + (k - 1.5) * 0.7, 3)

    # The two rows stand on one set of columns, the keeper centred under the cap and the
    # inverter under the pair, so that the stubs of a column meet on the same offsets.
    # avdd runs between a and b in their channel.
    cell = ly.create_cell(name)
    first = [inp, dvdd, inb, vss, out, a, avdd, b, outb]
    rt = Channels(art, cell, [], exit="bottom", first=first)
    columns = [max(lo.w, up.w) for lo, up in zip(lower, upper)]
    x_column = [sum(columns[:k]) + GAP * k for k in range(len(columns))]
    x_of = {}
    for blocks in (lower, upper):
        x_of.update((id(blk), x + (w - blk.w) / 2) for blk, x, w in zip(blocks, x_column, columns))
    x_of.update((id(blk), x_of[id(under)]) for blk, under in zip(inverter, pair))
    # cap stubs over the keeper's
    gate = [p for p in keeper.pins if p["net"] == lifted][0]
    node, top = sorted(lift.pins, key=lambda p: p["xs"])
    node["xs"] = round(x_of[id(keeper)] + gate["xs"] - x_of[id(lift)], 3)
    top["xs"] = lift.w - 0.8
    assert 0.65 <= node["xs"] <= 0.35 + CAP_TAB, node
    for blocks in (inverter, lower, upper):
        row = rt.rows[rt.row(blocks, gap=GAP)]
        row["blocks"] = [(blk, x_of[id(blk)]) for blk in blocks]
        row["x1"] = max(x + blk.w for blk, x in row["blocks"])
    width_upper = x_column[-1] + columns[-1]

    # ports at the bottom and top edges
    x_in = x_of[id(inverter[0])] - 0.5
    x_out, x_outb = -0.5, width_upper + 0.5
    rt.extra += [(1, inp, x_in), (2, out, x_out), (2, outb, x_outb)]
    balance(rt, a, b)
    rt.build()

    x_dvdd = x_of[id(inverter[1])] + [p["xs"] for p in inverter[1].pins if p["net"] == dvdd][0]
    column(art, rt, cell, inp, x_in, rt.track_y[1][inp], 0.0)
    column(art, rt, cell, dvdd, x_dvdd, rt.track_y[0][dvdd], 0.0)
    column(art, rt, cell, out, x_out, rt.track_y[2][out], rt.height)
    column(art, rt, cell, outb, x_outb, rt.track_y[2][outb], rt.height)

    # rails across the cell, joined by the next shifter in a row
    x0, x1 = -1.0, width_upper + 1.0
    for ch, net in ((1, vss), (2, avdd)):
        y = rt.track_y[ch][net]
        art.track(cell, "Metal2", x0, y, x1, y, 1.5)
        art.label(cell, "Metal2", net, x0 + 0.5, y)
    return cell


def balance(rt, a, b):
    # a and b tracks of one length: the shorter is carried on past its outer end
    ends = {a: [], b: []}
    for r, row in enumerate(rt.rows):
        for blk, bx in row["blocks"]:
            for p in blk.pins:
                ch = r if p["side"] == "below" else r + 1
                if ch == 2 and p["net"] in ends:
                    ends[p["net"]].append(bx + p["xs"])
    span = {n: max(xs) - min(xs) for n, xs in ends.items()}
    if span[a] < span[b]:
        rt.extra.append((2, a, round(max(ends[a]) - span[b], 2)))
    elif span[b] < span[a]:
        rt.extra.append((2, b, round(min(ends[b]) + span[a], 2)))


def column(art, rt, cell, net, x, y_track, y_edge):
    # a port's Metal3 column from its track to the cell's edge, labelled at the edge
    art.track(cell, "Metal3", x, y_track, x, y_edge, 0.3, 0.0)
    rt.via2(x, y_track)
    art.label(cell, "Metal3", net, x, y_edge + (0.2 if y_edge == 0.0 else -0.2))


def main():
    ly = new_layout()
    top = draw(ly, CELL)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    ly.write(OUT)
    print("wrote", OUT, top.name, top.bbox())


main()
