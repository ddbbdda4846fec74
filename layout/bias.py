import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

# CUTS
CONT_SIZE = 0.16
CONT_PITCH = 0.36
VIA_SIZE = 0.19
VIA_PITCH = 0.45
STRIP = 0.30  # metal over a column of cuts, wide enough for the end rule on either side

# BIAS UNIT
UNIT_W = 20.0
UNIT_L = 3.0
TAP_GAP = 1.0  # device Activ to the tap columns on either side
TAP_WIDTH = 0.5
UNIT_PITCH = 6.18  # neighbours share one tap column

VIAS = {kit.VIA1: (kit.METAL1, kit.METAL2), kit.VIA2: (kit.METAL2, kit.METAL3)}


def place(parent, child, x, y):
    parent.add(gdstk.Reference(child, (x, y)))


def cut_row(cell, cut, size, pitch, x0, x1, y):
    count = max(1, int((x1 - x0 - size) / pitch) + 1)
    start = (x0 + x1) / 2 - ((count - 1) * pitch + size) / 2
    for index in range(count):
        x = start + index * pitch
        kit.rect(cell, cut, x, y - size / 2, x + size, y + size / 2)


def cut_column(cell, cut, size, pitch, x, y0, y1):
    count = max(1, int((y1 - y0 - size) / pitch) + 1)
    start = (y0 + y1) / 2 - ((count - 1) * pitch + size) / 2
    for index in range(count):
        y = start + index * pitch
        kit.rect(cell, cut, x - size / 2, y, x + size / 2, y + size)


def via_column(cell, via, x, y0, y1):
    """Vias along a vertical strip, with both metals drawn STRIP wide over y0 to y1."""
    for layer in VIAS[via]:
        kit.rect(cell, layer, x - STRIP / 2, y0, x + STRIP / 2, y1)
    cut_column(cell, via, VIA_SIZE, VIA_PITCH, x, y0 + 0.06, y1 - 0.06)


def via_row(cell, via, x0, x1, y):
    for layer in VIAS[via]:
        kit.rect(cell, layer, x0, y - STRIP / 2, x1, y + STRIP / 2)
    cut_row(cell, via, VIA_SIZE, VIA_PITCH, x0 + 0.06, x1 - 0.06, y)


def stack(cell, x, y, top=kit.METAL3):
    """A single cut from Metal1 up to top, centred on (x, y)."""
    half = STRIP / 2
    kit.rect(cell, kit.METAL1, x - half, y - half, x + half, y + half)
    kit.rect(cell, kit.METAL2, x - half, y - 0.3, x + half, y + 0.3)  # long enough for the Metal2 area rule
    kit.rect(cell, kit.VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
    if top == kit.METAL3:
        kit.rect(cell, kit.METAL3, x - half, y - half, x + half, y + half)
        kit.rect(cell, kit.VIA2, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def mos(w, l, ng=1):
    """An HV NMOS with widened source and drain metal and its gates contacted below the channel.

    Returns the cell, the x centres of its diffusion strips from left to right and the right edge
    of its Activ. The gate bar is Metal1 from y = -0.68 to -0.38 across every finger.
    """
    device = kit.pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
    cell = gdstk.Cell(f"{device.name}_wired")
    place(cell, device, 0, 0)

    polys = sorted(kit.shapes(device, kit.GATPOLY), key=lambda box: box[0][0])
    strips = sorted(kit.shapes(device, kit.METAL1), key=lambda box: box[0][0])
    centres = [(box[0][0] + box[1][0]) / 2 for box in strips]
    top = max(box[1][1] for box in strips)
    right = max(box[1][0] for box in kit.shapes(device, kit.ACTIV))

    # SOURCE AND DRAIN
    for x in centres:
        kit.rect(cell, kit.METAL1, x - STRIP / 2, 0, x + STRIP / 2, top)

    # GATE CONTACTS
    for (x0, _), (x1, _) in polys:
        kit.rect(cell, kit.GATPOLY, x0, -0.75, x1, 0)
        cut_row(cell, kit.CONT, CONT_SIZE, CONT_PITCH, x0 + 0.07, x1 - 0.07, -0.53)
    kit.rect(cell, kit.METAL1, polys[0][0][0], -0.68, polys[-1][1][0], -0.38)
    kit.rect(cell, kit.THICKGATEOX, -0.27, -1.0, right + 0.27, top + 0.52)
    return cell, centres, right


def tap_column(cell, x, y0, y1):
    """Substrate tie TAP_WIDTH wide from y0 to y1, its Metal1 widened to STRIP."""
    tap = kit.pcell("ptap1", w=f"{TAP_WIDTH}u", l=f"{y1 - y0:g}u")
    place(cell, tap, x, y0)
    centre = x + TAP_WIDTH / 2
    kit.rect(cell, kit.METAL1, centre - STRIP / 2, y0 + 0.11, centre + STRIP / 2, y1 - 0.11)
    return centre


def tied_device(name, w, l, ng=1):
    """A device between two tap columns, its outer strips tied to the nearest column at the top.

    Every bias unit (diode, tail and sink alike) is drawn by this, so the matched units keep the same
    orientation and surroundings wherever they are placed. The follower uses it inside its isolbox.
    """
    device, strips, right = mos(w, l, ng)
    cell = gdstk.Cell(name)
    place(cell, device, 0, 0)
    left_tap = tap_column(cell, -TAP_GAP - TAP_WIDTH, -1.0, w / ng)
    right_tap = tap_column(cell, right + TAP_GAP, -1.0, w / ng)
    top = w / ng
    kit.rect(cell, kit.METAL1, left_tap - STRIP / 2, top - 0.6, strips[0] + STRIP / 2, top - 0.11)
    if ng % 2 == 0:
        kit.rect(cell, kit.METAL1, strips[-1] - STRIP / 2, top - 0.6, right_tap + STRIP / 2, top - 0.11)
    return cell, strips, (left_tap, right_tap)


def unit():
    return tied_device("bias_unit", UNIT_W, UNIT_L)


def pin(block, net, layer, x0, y0, x1, y1):
    block.pin(net, layer, x0, y0, x1, y1)
    kit.label(block.cell, net, layer, (x0 + x1) / 2, (y0 + y1) / 2)


def draw():
    cell = gdstk.Cell("bias")
    block = kit.Block(cell)
    bias_unit, (_, drain), (left_tap, right_tap) = unit()
    switch, switch_strips, switch_right = mos(2, 1)
    pulldown, pulldown_strips, _ = mos(1, 1)

    # PLACEMENT
    unit_x, unit_y = 2.0, 3.0
    place(cell, bias_unit, unit_x, unit_y)
    small_x = unit_x + right_tap + 2.0
    pulldown_y = unit_y + 1.5
    switch_y = pulldown_y + 4.0
    place(cell, pulldown, small_x, pulldown_y)
    place(cell, switch, small_x, switch_y)
    gate_x = small_x + switch_right + 0.9
    width = gate_x + 1.5
    height = unit_y + UNIT_W + 2.5

    # SUPPLIES
    pin(block, "vss", kit.METAL1, 0, 0, width, 1.2)
    pin(block, "vdda", kit.METAL1, 0, height - 1.2, width, height)
    for tap in (left_tap, right_tap):
        kit.rect(cell, kit.METAL1, unit_x + tap - STRIP / 2, 0.6, unit_x + tap + STRIP / 2, unit_y - 0.5)

    # DIODE
    drain_x = unit_x + drain
    bar_y = unit_y - 0.53
    via_column(cell, kit.VIA1, drain_x, unit_y + 1.0, unit_y + UNIT_W - 1.0)
    kit.rect(cell, kit.METAL2, drain_x - STRIP / 2, bar_y, drain_x + STRIP / 2, unit_y + 1.0)
    via_row(cell, kit.VIA1, unit_x + 0.5, unit_x + 2.9, bar_y)

    # VBN
    vbn_x = small_x + switch_strips[0]
    kit.rect(cell, kit.METAL2, 0, bar_y - STRIP / 2, vbn_x + STRIP / 2, bar_y + STRIP / 2)
    pin(block, "vbn", kit.METAL2, 0, bar_y - STRIP / 2, 0.6, bar_y + STRIP / 2)
    via_column(cell, kit.VIA1, vbn_x, pulldown_y + 0.05, pulldown_y + 0.95)
    via_column(cell, kit.VIA1, vbn_x, switch_y + 0.1, switch_y + 1.9)
    kit.rect(cell, kit.METAL2, vbn_x - STRIP / 2, bar_y, vbn_x + STRIP / 2, switch_y + 1.9)

    # PULL-DOWN SOURCE TO VSS
    vss_x = small_x + pulldown_strips[1]
    via_column(cell, kit.VIA1, vss_x, pulldown_y + 0.05, pulldown_y + 0.95)
    kit.rect(cell, kit.METAL2, vss_x - STRIP / 2, 0.3, vss_x + STRIP / 2, pulldown_y + 0.95)
    via_row(cell, kit.VIA1, vss_x - 0.4, vss_x + 0.4, 0.6)

    # GATES
    for net, y in (("sleep", pulldown_y - 0.53), ("sleepb", switch_y - 0.53)):
        kit.rect(cell, kit.METAL1, small_x + 0.34, y - 0.15, gate_x + STRIP / 2, y + 0.15)
        stack(cell, gate_x, y, top=kit.METAL2)
        kit.rect(cell, kit.METAL2, gate_x - STRIP / 2, y - STRIP / 2, width, y + STRIP / 2)
        pin(block, net, kit.METAL2, width - 0.6, y - STRIP / 2, width, y + STRIP / 2)

    # IBIAS
    ibias_x = small_x + switch_strips[1]
    via_column(cell, kit.VIA1, ibias_x, switch_y + 0.1, switch_y + 1.9)
    kit.rect(cell, kit.METAL2, ibias_x - STRIP / 2, switch_y + 1.9, ibias_x + STRIP / 2, height)
    pin(block, "ibias", kit.METAL2, ibias_x - STRIP / 2, height - 0.6, ibias_x + STRIP / 2, height)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "bias.gds")
