"""SG13G2 layers, kit PCells and drawing helpers shared by the layout scripts."""

import hashlib
import json
import math
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL_DIR = ROOT / "build" / "gds" / "pcells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

# LAYERS (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# label datatype read by the extraction
TEXT = 25

# metal stack from Metal1 to Metal5, with the via above each
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIA_ABOVE = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_MARGIN = 0.06  # metal beyond the cut on every side
WIRE = 0.4

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}


class LayoutError(Exception):
    pass


@dataclass
class Block:
    """A drawn block and the places where the level above may connect to it.

    pins maps a net name to (layer, (x0, y0, x1, y1)) rectangles in the block's own
    coordinates, each already drawn in the block on that layer.
    """

    cell: gdstk.Cell
    pins: dict = field(default_factory=dict)

    def pin(self, net, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)
        self.pins.setdefault(net, []).append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def label_ports(self):
        """A label on the first rectangle of every pin."""
        for net, rects in self.pins.items():
            layer, (x0, y0, x1, y1) = rects[0]
            label(self.cell, net, layer, (x0 + x1) / 2, (y0 + y1) / 2)


def pcell(pcell_name, **params):
    """A kit PCell from KLayout's SG13_dev library, as a gdstk cell.

    Sizes are given as the PCell's own strings ('2u') and counts as numbers. Each variant is made by its own
    KLayout run, one PCell at a time, and kept under build/gds/pcells for the rest of the build.
    """
    params = {key: value if isinstance(value, (int, float)) else str(value) for key, value in params.items()}
    digest = hashlib.sha1(json.dumps([pcell_name, params], sort_keys=True).encode()).hexdigest()[:10]
    name = f"{pcell_name}_{digest}"
    path = PCELL_DIR / f"{name}.gds"
    if not path.exists():
        PCELL_DIR.mkdir(parents=True, exist_ok=True)
        request = json.dumps({"pcell": pcell_name, "params": params, "name": name})
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        result = subprocess.run(
            ["klayout", "-zz", "-r", str(Path(__file__).with_name("pcell_export.py")),
             "-rd", f"spec={request}", "-rd", f"out={path}"],
            env=environment, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not path.exists():
            raise LayoutError(f"KLayout failed on {pcell_name} {params}:\n{result.stdout}{result.stderr}")
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    if len(cells) != 1:
        raise LayoutError(f"{path}: no cell {name}")
    return cells[0]


class Placed:
    """A block placed in a parent cell, with its pins in the parent's coordinates.

    mirror flips it left to right and flip upside down; either way it still spans x to x + width
    and y to y + height.
    """

    def __init__(self, top, block, x, y, mirror=False, flip=False):
        box = block.cell.bounding_box()
        self.width = box[1][0] - box[0][0]
        self.height = box[1][1] - box[0][1]
        if mirror and flip:
            raise LayoutError("mirror and flip together are a rotation; rotate the block instead")
        self.block = block
        self.x, self.y, self.mirror, self.flip = x, y, mirror, flip
        if mirror:
            top.add(gdstk.Reference(block.cell, (x + self.width, y), rotation=math.pi, x_reflection=True))
        elif flip:
            top.add(gdstk.Reference(block.cell, (x, y + self.height), x_reflection=True))
        else:
            top.add(gdstk.Reference(block.cell, (x, y)))
        self.pins = {net: [(layer, self.box(rect)) for layer, rect in rects]
                     for net, rects in block.pins.items()}

    def box(self, rect):
        x0, y0, x1, y1 = rect
        if self.mirror:
            x0, x1 = self.width - x1, self.width - x0
        if self.flip:
            y0, y1 = self.height - y1, self.height - y0
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def pin(self, net):
        (layer, rect), = self.pins[net]
        return layer, rect

    def labels(self, *nets):
        """The block's own labels of these nets, as (text, layer, x, y) in the parent."""
        for text in self.block.cell.labels:
            if text.text in nets:
                x0, y0, _, _ = self.box((*text.origin, *text.origin))
                yield text.text, (text.layer, 0), x0, y0

    @property
    def right(self):
        return self.x + self.width


def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


def hwire(cell, layer, x0, x1, y, width=WIRE):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=WIRE):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def via_at(cell, bottom, top, x, y, size=0.5):
    vias(cell, bottom, top, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, bottom, top, x0, y0, x1, y1):
    """Every metal from bottom to top over the box, joined by as many cuts as fit in it."""
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    if x1 - x0 < VIA_SIZE + 2 * VIA_MARGIN or y1 - y0 < VIA_SIZE + 2 * VIA_MARGIN:
        raise LayoutError(f"via box {x0, y0, x1, y1} is smaller than one cut with its margins")
    for layer in levels:
        rect(cell, layer, x0, y0, x1, y1)
    pitch = VIA_SIZE + VIA_SPACE
    columns = int((x1 - x0 - 2 * VIA_MARGIN - VIA_SIZE) / pitch) + 1
    rows = int((y1 - y0 - 2 * VIA_MARGIN - VIA_SIZE) / pitch) + 1
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + VIA_SIZE) / 2
    low = (y0 + y1) / 2 - ((rows - 1) * pitch + VIA_SIZE) / 2
    for layer in levels[:-1]:
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, low + row * pitch
                rect(cell, VIA_ABOVE[layer], x, y, x + VIA_SIZE, y + VIA_SIZE)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


def shapes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer, without references."""
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def write(top, path):
    """Write top and every cell below it to one GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
