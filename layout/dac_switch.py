import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "tools")]
import netlist  # noqa: E402
from primitives import Drawing, new_layout  # noqa: E402

NETLIST = ROOT / "circuits" / "dac_switch.sp"
GDS = ROOT / "build" / "layout" / "dac_switch.gds"

PCELLS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "rppd": "rppd", "cap_cmim": "cmim"}
RAILS = {"avdd", "vss"}

# layers
ACTIV = "Activ"
POLY = "GatPoly"
CONT = "Cont"
METAL1 = "Metal1"
VIA1 = "Via1"
METAL2 = "Metal2"
PSD = "pSD"
NWELL = "NWell"
THICK_OX = "ThickGateOx"
TOP_METAL1 = "TopMetal1"

# channel tracks on Metal2, bottom up; nets on one track never overlap in x
# The delay chain (gr to ph) keeps away from d and db, since their edges fall inside the gap
# and a coupled step on the slow rc ramp moves ph by the data.
TRACKS = [
    ["data_b", "m3", "s3", "ph1", "na1"],
    ["clk", "m2", "gr", "pa2", "na2"],
    ["en_b", "rc", "pa1"],
    ["rcb"],
    ["dlb"],
    ["ph"],
    ["en"],
    ["data"],
    ["ck"],
    ["ckn"],
    ["m1"],
    ["s1"],
    ["d"],
    ["db"],
    ["pa"],
    ["pb"],
    ["na"],
    ["pg"],
    ["ng"],
    ["clk_b"],
]

# columns left to right: pmos devices in the upper row, nmos and the resistor in the lower
SLOTS = [
    (["xmpc1"], ["xmnc1"]),
    (["xmpc2"], ["xmnc2"]),
    (["xmpm0"], []),
    ([], ["xmnm0"]),
    (["xmpm1"], ["xmnm1"]),
    (["xmpm2"], ["xmnm2"]),
    (["xmpm3"], []),
    ([], ["xmnm3"]),
    (["xmps0"], []),
    ([], ["xmns0"]),
    (["xmps1"], ["xmns1"]),
    (["xmps2"], ["xmns2"]),
    (["xmps3"], []),
    ([], ["xmns3"]),
    (["xmpdb"], ["xmndb"]),
    (["xmpr"], ["xmnr"]),
    ([], ["xrd"]),
    (["xmpd1"], ["xmnd1"]),
    (["xmpd2"], ["xmnd2"]),
    (["xmph1"], ["xmnh1"]),
    (["xmph2"], ["xmnh2"]),
    (["xmpa1"], ["xmna1"]),
    (["xmpa2"], ["xmna2"]),
    (["xmpa3"], ["xmna3"]),
    (["xmpb"], ["xmnb"]),
    (["xmpg"], ["xmng"]),
    (["xmpn1"], ["xmnn1"]),
    (["xmpn2"], ["xmnn2"]),
    (["xmpn3"], ["xmnn3"]),
    (["xmpng"], ["xmnng"]),
]
CAPACITOR = "xcd"
SWITCH_P = "xmsp"
SWITCH_N = "xmsn"

# pitches and clearances (um)
TRACK_PITCH = 0.5
SLOT_GAP = 0.7
RAIL = 0.8
FAN_OUT = 1.2
BAR = 0.65


def netlist_devices(path):
    """Ports and devices of dac_switch: {name: (nets, model, {param: text})}."""
    switch = netlist.read(path).get("dac_switch")
    if switch is None:
        raise netlist.NetlistError(f"{path} has no .subckt dac_switch")
    devices = {}
    for instance in switch["instances"]:
        if instance["model"] not in PCELLS:
            raise ValueError(f"{instance['name']}: no pcell for {instance['model']}")
        devices[instance["name"]] = (instance["nodes"], instance["model"], instance["params"])
    return switch["ports"], devices


def place_pcell(art, cell, pcell, params, x, y, rotation=0):
    return art.place(cell, art.pcell(pcell, params), x, y, rotation)


def boxes(art, placed, layer):
    """Boxes of one layer of a placed device, in its own um, left to right."""
    index = art.find(layer)
    if index is None:
        return []
    found = []
    shapes = placed.begin_shapes_rec(index)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            b = shapes.shape().bbox().transformed(shapes.trans())
            found.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        shapes.next()
    return sorted(set(found))


def via1(art, cell, x, y, vertical=True):
    """Metal1 to Metal2, long side along a Metal1 column."""
    a, b = (0.105, 0.145) if vertical else (0.145, 0.105)
    art.box(cell, METAL1, x - a, y - b, x + a, y + b)
    art.box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    a, b = (0.1, 0.145) if vertical else (0.145, 0.1)
    art.box(cell, METAL2, x - a, y - b, x + a, y + b)


def poly_contact(art, cell, x, y):
    art.box(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    art.box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    art.box(cell, METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def via_stack(art, cell, x, y, top):
    return place_pcell(art, cell, "via_stack", {"b_layer": "Metal1", "t_layer": top, "vn_columns": 2, "vn_rows": 2}, x, y)


class Mos:
    """One placed transistor: its stripes' nets, x centres and the gate net."""

    def __init__(self, name, nets, model, params):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.body = nets
        self.w, self.l = netlist.number(params["w"]) * 1e6, netlist.number(params["l"]) * 1e6
        self.ng = int(params.get("ng", "1"))
        self.params = {"w": params["w"], "l": params["l"], "ng": str(self.ng)}
        self.finger = self.w / self.ng
        # The rail, or else the source, takes the outer stripes.
        outer, inner = (self.drain, self.source) if self.drain in RAILS else (self.source, self.drain)
        self.nets = [outer if k % 2 == 0 else inner for k in range(self.ng + 1)]
        self.pmos = model == "sg13_hv_pmos"


def draw(layout):
    """The dac_switch cell in layout, drawn from the kit's pcells at the netlist's sizes."""
    existing = layout.cell("dac_switch")
    if existing is not None:
        return existing
    art = Drawing(layout, grid=1)
    ports, devices = netlist_devices(NETLIST)
    cell = layout.create_cell("dac_switch")

    mos = {name: Mos(name, *devices[name]) for name in devices if devices[name][1] in ("sg13_hv_pmos", "sg13_hv_nmos")}
    logic = [name for pmos, nmos in SLOTS for name in pmos + nmos if name in mos]
    missing = set(mos) - set(logic) - {SWITCH_P, SWITCH_N}
    if missing:
        raise ValueError(f"devices with no slot: {sorted(missing)}")
    track_of = {net: k for k, nets in enumerate(TRACKS) for net in nets}

    # rows
    n_height = max(mos[name].finger for name in logic if not mos[name].pmos)
    p_height = max(mos[name].finger for name in logic if mos[name].pmos)
    n_top = RAIL + 0.3 + BAR + 0.3 + n_height
    track_y = [n_top + FAN_OUT + TRACK_PITCH * k for k in range(len(TRACKS))]
    p_bottom = track_y[-1] + FAN_OUT

    sp, sn = mos[SWITCH_P], mos[SWITCH_N]
    sn_bottom = RAIL + 0.5
    sn_top = sn_bottom + sn.finger
    sp_bottom = max(sn_top + 2.2, p_bottom)
    sp_top = sp_bottom + sp.finger
    rail_bottom = max(p_bottom + p_height + BAR + 0.45, sp_top + 0.9)
    rail_top = rail_bottom + 1.2
    height = rail_top + 0.7

    columns = []  # (x, device end, net, from the pmos row), Metal1 between a device and its track
    labels = {}
    spans = {}  # net: [x min, x max] along its track

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    def mos_device(device, x):
        """Places one logic transistor with its left Activ edge at x; returns its right edge."""
        if device.pmos:
            origin_y = p_bottom
        else:
            origin_y = n_top - device.finger
        placed = place_pcell(art, cell, PCELLS[device.model], device.params, x, origin_y)
        stripes = boxes(art, placed, METAL1)
        gates = boxes(art, placed, POLY)
        activ = boxes(art, placed, ACTIV)
        right = x + max(b[2] for b in activ)
        stripes = [b for b in stripes if b[3] - b[1] > 0.25]
        if len(stripes) != device.ng + 1 or len(gates) < device.ng:
            raise RuntimeError(f"{device.name}: {len(stripes)} stripes, {len(gates)} gates")
        gates = gates[:device.ng]
        bottom, top = origin_y, origin_y + device.finger
        for net, (x0, _, x1, _) in zip(device.nets, stripes):
            centre = x + (x0 + x1) / 2
            if net in RAILS:
                if device.pmos:
                    art.box(cell, METAL1, x + x0, top, x + x1, rail_bottom + 0.1)
                else:
                    art.box(cell, METAL1, x + x0, bottom, x + x1, RAIL - 0.1)
            else:
                columns.append((centre, bottom + 0.05 if device.pmos else top - 0.05, net, device.pmos))
        # gate fingers joined on the rail side, the first one taken to the channel
        if device.ng > 1:
            if device.pmos:
                y0, y1 = top + 0.35, top + BAR
                for g in gates:
                    art.box(cell, POLY, x + g[0], top, x + g[2], y1)
            else:
                y0, y1 = bottom - BAR, bottom - 0.35
                for g in gates:
                    art.box(cell, POLY, x + g[0], y0, x + g[2], bottom)
            art.box(cell, POLY, x + gates[0][0], y0, x + gates[-1][2], y1)
        g = gates[0]
        centre = x + (g[0] + g[2]) / 2
        if device.pmos:
            art.box(cell, POLY, x + g[0], bottom - 0.65, x + g[2], bottom)
            poly_contact(art, cell, centre, bottom - 0.5)
            columns.append((centre, bottom - 0.5, device.gate, True))
        else:
            art.box(cell, POLY, x + g[0], top, x + g[2], top + 0.65)
            poly_contact(art, cell, centre, top + 0.5)
            columns.append((centre, top + 0.5, device.gate, False))
        return right

    # logic slots
    x = 1.5
    cmim_x = None
    for pmos, nmos in SLOTS:
        right = x
        for group in (pmos, nmos):
            left = x
            for name in group:
                nets, model, params = devices[name]
                if name in mos:
                    left = mos_device(mos[name], left) + SLOT_GAP
                elif model == "rppd":
                    left, rc_end = resistor(art, cell, name, nets, params, left, n_top, columns)
                    left += SLOT_GAP
                    cmim_x = x
                right = max(right, left)
        x = right
    logic_right = x

    # retiming delay capacitor on the top metals beside the resistor, bottom plate to vss
    nets, model, params = devices[CAPACITOR]
    top_net, bottom_net = nets
    if bottom_net != "vss":
        raise ValueError(f"{CAPACITOR}: bottom plate on {bottom_net}, drawn on vss")
    if top_net != rc_end[0]:
        raise ValueError(f"{CAPACITOR}: top plate on {top_net}, drawn on {rc_end[0]}")
    cap = place_pcell(art, cell, "cmim", {"w": params["w"], "l": params["l"]}, cmim_x + 0.6, 0.6)
    via_stack(art, cell, cmim_x + 1.6, RAIL / 2, "Metal5")
    top_plate = boxes(art, cap, TOP_METAL1)[0]
    stack_x, stack_y = rc_end[1], n_top
    via_stack(art, cell, stack_x, stack_y, "TopMetal1")
    art.box(cell, TOP_METAL1, cmim_x + 0.6 + top_plate[0], stack_y - 0.82, stack_x + 0.82, stack_y + 0.82)

    # switches, p above n, with sw strapped on Metal2 at the right edge
    x = logic_right + 2.0
    gate_columns = {"pg": x - 1.4, "ng": x - 0.7}
    right_edge = x
    for device, bottom in ((sp, sp_bottom), (sn, sn_bottom)):
        placed = place_pcell(art, cell, PCELLS[device.model], device.params, x, bottom)
        stripes = boxes(art, placed, METAL1)
        stripes = [b for b in stripes if b[3] - b[1] > 0.25]
        gates = boxes(art, placed, POLY)[:device.ng]
        activ = boxes(art, placed, ACTIV)
        right_edge = max(right_edge, x + max(b[2] for b in activ))
        top = bottom + device.finger
        strap = min(1.0, device.finger / 3)
        if device.pmos:
            outer_y, inner_y = (top - strap, top), (bottom, bottom + strap)
            bar_y = (bottom - BAR - 0.1, bottom - 0.35)
            for g in gates:
                art.box(cell, POLY, x + g[0], bar_y[0], x + g[2], bottom)
        else:
            outer_y, inner_y = (bottom, bottom + strap), (top - strap, top)
            bar_y = (top + 0.35, top + BAR + 0.1)
            for g in gates:
                art.box(cell, POLY, x + g[0], top, x + g[2], bar_y[1])
        art.box(cell, POLY, x + gates[0][0], bar_y[0], x + gates[-1][2], bar_y[1])
        # gate strap on Metal1 over the poly bar
        mid = (bar_y[0] + bar_y[1]) / 2
        column_x = gate_columns[device.gate]
        art.box(cell, METAL1, column_x - 0.08, mid - 0.13, x + gates[-1][2] - 0.1, mid + 0.13)
        cx = x + gates[0][0] + 0.2
        while cx < x + gates[-1][2] - 0.2:
            art.box(cell, CONT, cx - 0.08, mid - 0.08, cx + 0.08, mid + 0.08)
            cx += 0.5
        columns.append((column_x, mid, device.gate, device.pmos))
        # references on the outer stripes, sw on the inner ones
        for net, (x0, _, x1, _) in zip(device.nets, stripes):
            y0, y1 = outer_y if net == device.nets[0] else inner_y
            centre = x + (x0 + x1) / 2
            art.box(cell, METAL1, centre - 0.105, y0, centre + 0.105, y1)
            vy = y0 + 0.2
            while vy + 0.2 <= y1 + 1e-6:
                art.box(cell, VIA1, centre - 0.095, vy - 0.095, centre + 0.095, vy + 0.095)
                vy += 0.41
        art.box(cell, METAL2, x, outer_y[0], x + max(b[2] for b in activ), outer_y[1])
        labels[device.nets[0]] = (METAL2, x + 1.0, (outer_y[0] + outer_y[1]) / 2)
    width = right_edge + 1.5 + 0.6
    sw_net = sp.drain
    for device, bottom in ((sp, sp_bottom), (sn, sn_bottom)):
        strap = min(1.0, device.finger / 3)
        y0 = bottom if device.pmos else bottom + device.finger - strap
        art.box(cell, METAL2, x, y0, right_edge + 1.5, y0 + strap)
    art.box(cell, METAL2, right_edge + 0.8, sn_top - min(1.0, sn.finger / 3), width, sp_bottom + min(1.0, sp.finger / 3))
    labels[sw_net] = (METAL2, width - 0.3, (sn_top + sp_bottom) / 2)

    # tracks and their columns
    for centre, y_end, net, from_top in columns:
        if net not in track_of:
            raise ValueError(f"net {net} has no track")
        y = track_y[track_of[net]]
        if from_top and y > y_end or not from_top and y < y_end:
            raise ValueError(f"net {net} column at {centre:.2f} runs away from its track")
        art.track(cell, METAL1, centre, y_end, centre, y, 0.16)
        via1(art, cell, centre, y)
        reach(net, centre)
    for net in ("data", "data_b", "clk", "clk_b", "en", "en_b"):
        reach(net, 0.2)
    reach("pg", gate_columns["pg"])
    reach("ng", gate_columns["ng"])
    check_columns(columns, track_y, track_of)
    check_tracks(spans, track_of)
    for net, (low, high) in spans.items():
        y = track_y[track_of[net]]
        art.track(cell, METAL2, low, y, max(high, low + 0.6), y, 0.2, 0.1)

    # rails with their taps
    art.box(cell, METAL1, 0, 0, width, RAIL)
    place_pcell(art, cell, "ptap1", {"w": f"{width - 1.0:.2f}u", "l": "0.5u"}, 0.5, 0.3)
    art.box(cell, METAL1, 0, rail_bottom, width, rail_top)
    place_pcell(art, cell, "ntap1", {"w": f"{width - 2.0:.2f}u", "l": "1u"}, 1.0, rail_bottom + 0.1)

    # wells, implant and thick oxide over whole rows
    art.box(cell, NWELL, 0.3, p_bottom - 0.9, logic_right, rail_top)
    art.box(cell, NWELL, x - 0.9, sp_bottom - 0.9, right_edge + 0.9, rail_top)
    art.box(cell, NWELL, 0.3, rail_bottom - 0.6, width - 0.3, height)
    art.box(cell, PSD, 0.9, p_bottom - 0.5, logic_right - 0.3, p_bottom + p_height + BAR + 0.15)
    art.box(cell, THICK_OX, 0, 0, width, height)

    # ports on the left edge, the rails at the top and bottom
    for net in ("data", "data_b", "clk", "clk_b", "en", "en_b"):
        labels[net] = (METAL2, 0.3, track_y[track_of[net]])
    labels["avdd"] = (METAL1, 1.0, (rail_bottom + rail_top) / 2)
    labels["vss"] = (METAL1, 1.0, RAIL / 2)
    if set(ports) != set(labels):
        raise ValueError(f"ports {ports} against labels {sorted(labels)}")
    for port in ports:
        art.label(cell, labels[port][0], port, *labels[port][1:])
    return cell


def resistor(art, cell, name, nets, params, x, n_top, columns):
    """The rppd unit on its side in the nmos row, its ends taken up to their tracks."""
    first, second, body = nets
    if body != "vss":
        raise ValueError(f"{name}: body on {body}, drawn on the substrate")
    y = n_top - 1.0
    placed = place_pcell(art, cell, "rppd", {"w": params["w"], "l": params["l"], "b": "0", "ps": "0.18u"}, x + 0.7, y, 3)
    # turned a quarter clockwise, so (x, y) becomes (y, -x)
    pads = [(y0, -x1, y1, -x0) for x0, y0, x1, y1 in boxes(art, placed, METAL1)]
    ends = sorted(pads)
    if len(ends) < 2:
        raise RuntimeError(f"{name}: no end pads")
    for net, pad in ((first, ends[0]), (second, ends[-1])):
        centre = x + 0.7 + (pad[0] + pad[2]) / 2
        columns.append((centre, y + pad[3] - 0.05, net, False))
    return x + 0.7 + ends[-1][2], (second, centre)


def check_columns(columns, track_y, track_of):
    """Columns of different nets that share an x must not overlap in y."""
    spans = [(centre, *sorted((y_end, track_y[track_of[net]])), net) for centre, y_end, net, _ in columns]
    for k, (x, low, high, net) in enumerate(spans):
        for x2, low2, high2, net2 in spans[k + 1:]:
            if net != net2 and abs(x - x2) < 0.39 and low < high2 + 0.45 and low2 < high + 0.45:
                raise ValueError(f"columns of {net} and {net2} collide at x = {x:.2f}")


def check_tracks(spans, track_of):
    for k in range(max(track_of.values()) + 1):
        nets = sorted((spans[net][0], spans[net][1], net) for net in spans if track_of[net] == k)
        for (_, high, net), (low, _, net2) in zip(nets, nets[1:]):
            if low - high < 1.2:
                raise ValueError(f"track {k}: {net} and {net2} overlap")


if __name__ == "__main__":
    # -rd out=FILE names the GDS
    gds = Path(globals().get("out", GDS))
    layout = new_layout()
    top = draw(layout)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"wrote {gds}")
