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


# SMALL VIAS
CUT = 0.19
PAD1 = 0.31  # Metal1 under a Via1, square for the 0.09 um2 minimum area
PAD2 = 0.29  # Via1 to Via3 landings, 0.05 all round
SPACE = 0.21  # Metal2 to Metal4 spacing


def cut(cell, layer, x, y, below, above, below_pad=PAD2, above_pad=PAD2):
    """One via cut centred on (x, y) with square landings on the metals either side."""
    rect(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect(cell, below, x - below_pad / 2, y - below_pad / 2, x + below_pad / 2, y + below_pad / 2)
    rect(cell, above, x - above_pad / 2, y - above_pad / 2, x + above_pad / 2, y + above_pad / 2)


def via12(cell, x, y):
    cut(cell, VIA1, x, y, METAL1, METAL2, below_pad=PAD1)


def via23(cell, x, y):
    cut(cell, VIA2, x, y, METAL2, METAL3)


def via34(cell, x, y):
    cut(cell, VIA3, x, y, METAL3, METAL4)


# TAPS

def ntap(cell, x, y):
    """A 1 um square n-well tap with its Metal1, without the nBuLay of the kit's ntap1."""
    rect(cell, ACTIV, x, y, x + 1.0, y + 1.0)
    for row in range(3):
        for column in range(3):
            cx, cy = x + 0.08 + 0.34 * column, y + 0.08 + 0.34 * row
            rect(cell, CONT, cx, cy, cx + 0.16, cy + 0.16)
    rect(cell, METAL1, x + 0.03, y + 0.03, x + 0.97, y + 0.97)


def ptap(cell, x, y):
    """The kit's 0.78 um substrate tap with its lower left corner at (x, y)."""
    cell.add(gdstk.Reference(pcell("ptap1", w="0.78u", l="0.78u"), (x, y)))


# DEVICE ROWS
# A row of single devices with their Activ edges on one line facing a routing channel. Each
# terminal that is not the row's own supply gets a stub (net, column, y) on Metal2 at that edge.

@dataclass
class Mos:
    name: str
    kind: str
    width: float
    length: float
    left: str   # net of the left diffusion
    gate: str
    right: str
    fingers: int = 1
    space: float = 0.0   # extra room after the device, to keep the row's later columns in place


def mos(cell, device, x, edge, facing_up):
    """Place one MOS PCell with its Activ from x, its channel-side edge on edge.

    Returns the Metal1 strips from left to right, the gate boxes and the Activ box, all in
    the cell's coordinates.
    """
    layout = pcell(device.kind, w=f"{device.width:g}u", l=f"{device.length:g}u", ng=device.fingers)
    height = device.width / device.fingers
    base = edge - height if facing_up else edge + height
    cell.add(gdstk.Reference(layout, (x, base), x_reflection=not facing_up))
    sign = 1 if facing_up else -1

    def moved(shape):
        (x0, y0), (x1, y1) = shape
        y0, y1 = sorted((base + sign * y0, base + sign * y1))
        return x + x0, y0, x + x1, y1

    def boxes(layer):
        return sorted((moved(p.bounding_box()) for p in layout.polygons if (p.layer, p.datatype) == layer),
                      key=lambda box: box[0])

    activ = max(boxes(ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return boxes(METAL1), boxes(GATPOLY), activ


def mos_row(cell, devices, x, edge, facing_up, rail_net, rail_edge, gap=1.0):
    """Place devices left to right from x; return their stubs and the right end of the row.

    Supply terminals of rail_net run on Metal1 straight to rail_edge. A short gate cannot hold
    its contact between the strips, so its contact is led past the right strip.
    """
    sign = 1 if facing_up else -1
    stubs = []
    for device in devices:
        strips, gates, activ = mos(cell, device, x, edge, facing_up)
        if device.fingers == 1:
            strips = [strips[0], strips[-1]]
        columns = [(strip[0] + strip[2]) / 2 for strip in strips]
        terminal_y = edge - sign * PAD1 / 2
        nets = [device.left if index % 2 == 0 else device.right for index in range(len(strips))]

        if device.fingers == 1:
            gate_x = (gates[0][0] + gates[0][2]) / 2
            gate_y = edge + sign * 0.35
            rect(cell, GATPOLY, gate_x - 0.15, edge + sign * 0.1, gate_x + 0.15, edge + sign * 0.5)
            rect(cell, CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
            if device.length >= 1.5:
                gate_column = gate_x
            else:
                gate_column = columns[-1] + 0.55
            rect(cell, METAL1, gate_x - PAD1 / 2, gate_y - PAD1 / 2, gate_column + PAD1 / 2, gate_y + PAD1 / 2)
            via12(cell, gate_column, gate_y)
            stubs.append((device.gate, gate_column, gate_y))
        else:
            # Several fingers share a poly bar 0.25 um off the Activ, whose Metal1 joins the strips
            # of the gate's own net. Only a gate tied to one of its diffusions is drawn this way.
            if device.gate not in (device.left, device.right):
                raise LayoutError(f"{device.name}: a multi-finger gate must be tied to a diffusion")
            near, far = edge + sign * 0.25, edge + sign * 0.85
            for gate in gates:
                rect(cell, GATPOLY, gate[0], edge, gate[2], far)
            rect(cell, GATPOLY, gates[0][0], near, gates[-1][2], far)
            bar_y = edge + sign * 0.55
            rect(cell, METAL1, gates[0][0], bar_y - 0.2, gates[-1][2], bar_y + 0.2)
            for gate in gates:
                middle = (gate[0] + gate[2]) / 2
                rect(cell, CONT, middle - 0.08, bar_y - 0.08, middle + 0.08, bar_y + 0.08)
            for column, net in zip(columns, nets):
                if net == device.gate:
                    rect(cell, METAL1, column - 0.1, min(edge, bar_y), column + 0.1, max(edge, bar_y))

        for column, net, strip in zip(columns, nets, strips):
            if net == rail_net:
                outer = strip[1] if facing_up else strip[3]
                rect(cell, METAL1, column - 0.1, rail_edge, column + 0.1, outer)
            elif device.fingers > 1 and net == device.gate and column != columns[nets.index(net)]:
                continue
            else:
                via12(cell, column, terminal_y)
                stubs.append((net, column, terminal_y))

        x = activ[2] + gap + device.space + (0.55 if device.fingers == 1 and device.length < 1.5 else 0.0)
    return stubs, x


# CHANNELS
# Nets run on Metal3 tracks; stubs rise to them on Metal2, links between channels on Metal4.

def channel(cell, stubs, tracks, reach=None):
    """Draw the stubs up to their tracks and the tracks over their spans.

    tracks maps each net to its track's y; nets may share a y where their spans keep apart.
    reach maps a net to extra x positions its track must cover (links, pins). Returns spans.
    """
    reach = reach or {}
    spans = {}
    landed = []
    for net, column, y in stubs:
        track = tracks[net]
        rect(cell, METAL2, column - PAD2 / 2, min(y, track), column + PAD2 / 2, max(y, track))
        # stubs of one net closer than a space share one cut, with the notch between them filled
        near = [x for other, x in landed if other == net and abs(x - column) < PAD2 + SPACE]
        for x in near:
            rect(cell, METAL2, min(x, column), track - PAD2 / 2, max(x, column), track + PAD2 / 2)
        if not near:
            via23(cell, column, track)
            landed.append((net, column))
        low, high = spans.get(net, (column, column))
        spans[net] = (min(low, column), max(high, column))
    for net, positions in reach.items():
        low, high = spans.get(net, (positions[0], positions[0]))
        spans[net] = (min(low, *positions), max(high, *positions))

    clashes = []
    for index, (net, column, y) in enumerate(stubs):
        for other, other_column, other_y in stubs[index + 1:]:
            if abs(column - other_column) >= PAD2 + SPACE:
                continue
            if net == other:
                # close stubs of one net: fill the notch over the span they share
                low = max(min(y, tracks[net]), min(other_y, tracks[net]))
                high = min(max(y, tracks[net]), max(other_y, tracks[net]))
                if high > low:
                    rect(cell, METAL2, min(column, other_column), low, max(column, other_column), high)
                continue
            low = min(y, tracks[net]) - PAD2 / 2
            high = max(y, tracks[net]) + PAD2 / 2
            other_low = min(other_y, tracks[other]) - PAD2 / 2
            other_high = max(other_y, tracks[other]) + PAD2 / 2
            if low < other_high + SPACE and other_low < high + SPACE:
                clashes.append((net, other, round(column, 2)))
    nets = sorted(spans)
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            if abs(tracks[net] - tracks[other]) < PAD2 + SPACE:
                (low, high), (other_low, other_high) = spans[net], spans[other]
                if low < other_high + PAD2 + SPACE and other_low < high + PAD2 + SPACE:
                    clashes.append((net, other, "track"))
    if clashes:
        raise LayoutError(f"channel clashes: {clashes}")

    for net, (low, high) in spans.items():
        if high - low < 0.3:
            low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
        rect(cell, METAL3, low - PAD2 / 2, tracks[net] - 0.15, high + PAD2 / 2, tracks[net] + 0.15)
    return spans


def link(cell, x, y0, y1, width=0.3, both=True):
    """A Metal4 jumper between two Metal3 tracks of one net, or from one track when not both."""
    via34(cell, x, y0)
    if both:
        via34(cell, x, y1)
    rect(cell, METAL4, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))
