import os
import struct
import zlib

import pya

# gds layer numbers of the kit, texts on datatype 25 of their metal
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {  # via between METALS[i] and METALS[i+1]: size, pitch, enclosure below, above
    0: ("Via1", 0.19, 0.48, 0.05, 0.05),
    1: ("Via2", 0.19, 0.48, 0.05, 0.05),
    2: ("Via3", 0.19, 0.48, 0.05, 0.05),
    3: ("Via4", 0.19, 0.48, 0.05, 0.05),
    4: ("TopVia1", 0.42, 0.90, 0.10, 0.42),
}
LIBRARY = "SG13_dev"


def new_layout():
    """An empty layout on the kit's technology with a 1 nm database unit."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


class Drawing:
    """Boxes, labels and kit PCells in the cells of one layout, in um snapped to a grid in nm."""

    def __init__(self, layout, grid):
        if abs(layout.dbu - 0.001) > 1e-9:
            raise ValueError("drawings are made on a 1 nm database unit")
        self.layout, self.grid = layout, grid
        self.steps = 1000 // grid

    def dbu(self, value):
        return int(round(value * self.steps)) * self.grid

    def snap(self, value):
        return round(value * self.steps) / self.steps

    def layer(self, layer):
        """Index of a layer given by its kit name or as (number, datatype)."""
        return self.layout.layer(*LAYERS.get(layer, layer))

    def find(self, layer):
        """Index of a layer that the layout already holds, or None."""
        return self.layout.find_layer(*LAYERS.get(layer, layer))

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layer(layer)).insert(pya.Box(
            self.dbu(min(x0, x1)), self.dbu(min(y0, y1)), self.dbu(max(x0, x1)), self.dbu(max(y0, y1))))

    def label(self, cell, layer, text, x, y):
        number = LAYERS.get(layer, layer)[0]
        cell.shapes(self.layer((number, TEXT))).insert(pya.Text(text, pya.Trans(self.dbu(x), self.dbu(y))))

    def pcell(self, name, params):
        """One variant of a kit PCell, its parameters given as strings."""
        device = self.layout.create_cell(name, LIBRARY, params)
        if device is None:
            raise RuntimeError(f"pcell {name} {params} was not drawn")
        return device

    def place(self, cell, child, x, y, rotation=0):
        """An instance of child in cell, turned by rotation quarters; returns child."""
        cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, False, self.dbu(x), self.dbu(y))))
        return child

    def track(self, cell, layer, x0, y0, x1, y1, width, extension=0.0):
        """A straight wire between two points on one line, its ends carried past them by extension."""
        if x0 == x1:
            low, high = min(y0, y1), max(y0, y1)
            self.box(cell, layer, x0 - width / 2, low - extension, x0 + width / 2, high + extension)
        elif y0 == y1:
            low, high = min(x0, x1), max(x0, x1)
            self.box(cell, layer, low - extension, y0 - width / 2, high + extension, y0 + width / 2)
        else:
            raise ValueError(f"track from ({x0}, {y0}) to ({x1}, {y1}) is not straight")

    def via_array(self, cell, via, size, pitch, x0, y0, x1, y1):
        """Square cuts of one size on a pitch, centred in the box; returns how many."""
        nx = max(1, int((x1 - x0 - size) / pitch) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch) + 1)
        cx, cy = self.snap((x0 + x1) / 2), self.snap((y0 + y1) / 2)
        for i in range(nx):
            for j in range(ny):
                x = cx + (i - (nx - 1) / 2) * pitch
                y = cy + (j - (ny - 1) / 2) * pitch
                self.box(cell, via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return nx * ny

    def stack(self, cell, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over the box, with cuts between; returns
        the number of cuts at each level, bottom up."""
        a, b = METALS.index(low), METALS.index(high)
        for k in range(a, b + 1):
            grow = 0.0 if METALS[k] != "TopMetal1" else max(0.0, (1.84 - min(x1 - x0, y1 - y0)) / 2)
            self.box(cell, METALS[k], x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        cuts = []
        for k in range(a, b):
            via, size, pitch, below, above = VIAS[k]
            inset = max(below, above) if METALS[k + 1] != "TopMetal1" else 0.45
            cuts.append(self.via_array(cell, via, size, pitch, x0 + inset, y0 + inset, x1 - inset, y1 - inset))
        return cuts


def picture(gds, png, generator, width=1200):
    """A PNG of the whole layout in the kit's colours, tagged with its generator."""
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    bb = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * bb.height() / bb.width())
    view.resize(width, height)
    view.zoom_box(bb.enlarged(bb.width() * 0.01, bb.height() * 0.01))
    view.save_image(png, width, height)
    data = open(png, "rb").read()
    text = b"Software\0" + (generator + ", " + gds).encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    open(png, "wb").write(data[:33] + chunk + data[33:])
    print("wrote", png, len(data) // 1000, "kB")
