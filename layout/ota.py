import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

PAD = 0.4                # via landing on Metal1 to Metal3
TRACK = 0.7              # pitch of Metal2 tracks in the gate zones
CONTACT_DROP = 0.45      # gate contact centre beyond the Activ edge


# WIRING HELPERS

def via1(cell, x, y):
    kit.rect(cell, kit.VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.rect(cell, kit.METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    kit.rect(cell, kit.METAL2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(cell, x, y):
    kit.rect(cell, kit.VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.rect(cell, kit.METAL2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    kit.rect(cell, kit.METAL3, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def hline(cell, layer, x0, x1, y, width=PAD):
    kit.rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.16):
    kit.rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def gate_bar(cell, gates, edge, side, via=True, each=False):
    """Join gate fingers beyond one Activ edge and contact them.

    gates are (left, right) poly edges, side is +1 above the Activ and -1 below. The bar keeps
    0.25 um off the Activ (Gat.d) and only the finger stubs cross that gap. Contacts sit at the
    middle of the group, or over every finger where a column between them must pass. Returns
    the first contact centre.
    """
    near, far = edge + side * 0.25, edge + side * 0.85
    for left, right in gates:
        kit.rect(cell, kit.GATPOLY, left, edge, right, far)
    kit.rect(cell, kit.GATPOLY, gates[0][0], near, gates[-1][1], far)
    spots = [(left + right) / 2 for left, right in gates] if each else [(gates[0][0] + gates[-1][1]) / 2]
    y = edge + side * CONTACT_DROP
    for x in spots:
        for offset in (-0.25, 0.25):
            kit.rect(cell, kit.CONT, x + offset - 0.08, y - 0.08, x + offset + 0.08, y + 0.08)
        kit.rect(cell, kit.METAL1, x - 0.45, y - PAD / 2, x + 0.45, y + PAD / 2)
        if via:
            via1(cell, x, y)
    return spots[0], y


class Fingers:
    """Column and gate positions of a kit MOS PCell placed at (x, y)."""

    def __init__(self, x, y, length, count, width):
        self.x, self.y = x, y
        self.pitch = length + 0.38
        self.length, self.count, self.width = length, count, width

    def column(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length

    @property
    def top(self):
        return self.y + self.width

    @property
    def right(self):
        return self.x + self.count * self.pitch + 0.3


def place(cell, device, fingers):
    cell.add(gdstk.Reference(device, (fingers.x, fingers.y)))


# FLOORPLAN
# From the bottom: vss strap, tail unit pair, pair row 2, pair row 1, load mirror, vdda strap.
# Pins in and vbn leave on the left, fb at the bottom right corner, and x on the right at the load,
# towards the rectifier.

PAIR_X = 3.3
TAIL_Y = 2.0
ROW2_Y = 14.6
ROW1_Y = 21.2
LOAD_Y = 28.6
RIGHT = 22.38
TOP = 37.2
X_EXIT_Y = 29.6
IN_RISER = 0.6
FB_RISER = 21.88         # right edge, over the substrate tie
FB_FOOT = 0.5            # fb along the bottom edge, over the vss strap
SHIELD = 0.6             # vss Metal3 under the fb drop
TIE_LEFT, TIE_RIGHT = 1.8, 20.96


def draw():
    cell = gdstk.Cell("ota")
    block = kit.Block(cell)

    pair_device = kit.pcell("nmosHV", w="35u", l="2u", ng=7)
    tail_device = kit.pcell("nmosHV", w="40u", l="3u", ng=4)
    load_device = kit.pcell("pmosHV", w="24u", l="2u", ng=4)

    # INPUT PAIR, CROSS-QUAD
    # Each row is dummy, half, dummy, half, dummy, with 5 um fingers. A half has two fingers around
    # one drain, so x sees two 5 um drains in all, as in the schematic's two 10 um fingers. The
    # middle dummy keeps the in and fb gates from facing each other across one source.
    row2 = Fingers(PAIR_X, ROW2_Y, 2.0, 7, 5.0)
    row1 = Fingers(PAIR_X, ROW1_Y, 2.0, 7, 5.0)
    place(cell, pair_device, row2)
    place(cell, pair_device, row1)
    x_left, x_mid, x_right = row1.column(2), sum(row1.gate(3)) / 2, row1.column(5)

    # gap between the rows: tail columns run straight through, drains meet two Metal2 levels
    lower, upper = row2.top + 0.45, row2.top + 1.15
    for index in (0, 1, 3, 4, 6, 7):
        vline(cell, kit.METAL1, row1.column(index), row2.top, row1.y)
    middle = (lower + upper) / 2
    hline(cell, kit.METAL1, row1.column(0), row1.column(1), middle, 0.16)     # outer dummy diffusion to tail
    hline(cell, kit.METAL1, row1.column(6), row1.column(7), middle, 0.16)
    vline(cell, kit.METAL1, x_left, row2.top, lower + PAD / 2)      # row 2 xm1 drain
    vline(cell, kit.METAL1, x_right, row2.top, lower + PAD / 2)     # row 2 xm2 drain
    vline(cell, kit.METAL1, x_left, upper - PAD / 2, row1.y)        # row 1 xm2 drain
    vline(cell, kit.METAL1, x_right, upper - PAD / 2, row1.y)       # row 1 xm1 drain
    via1(cell, x_left, lower)
    via1(cell, x_right, lower)
    via1(cell, x_left, upper)
    via1(cell, x_right, upper)

    # x: two short Metal2 legs into one riser over the middle tail column
    hline(cell, kit.METAL2, x_left, x_mid, upper)
    hline(cell, kit.METAL2, x_mid, x_right, lower)
    via2(cell, x_mid, lower)
    via2(cell, x_mid, upper)

    # pair gates: row 1 above, row 2 below, in on the left of row 1 and the right of row 2
    in_top = gate_bar(cell, [row1.gate(1), row1.gate(2)], row1.top, +1)
    fb_top = gate_bar(cell, [row1.gate(4), row1.gate(5)], row1.top, +1)
    fb_bottom = gate_bar(cell, [row2.gate(1), row2.gate(2)], row2.y, -1, via=False)
    in_bottom = gate_bar(cell, [row2.gate(4), row2.gate(5)], row2.y, -1, via=False)
    tail_strap = in_bottom[1] - TRACK
    in_bottom_track = tail_strap - TRACK
    vline(cell, kit.METAL1, in_bottom[0], in_bottom_track - PAD / 2, in_bottom[1], PAD)
    via1(cell, in_bottom[0], in_bottom_track)

    # Dummy gates are tied to a diffusion beside them, which is tail. LVS drops a dummy only when
    # all three terminals share one net, and with no Vds it carries no current.
    for row, edge, side in ((row1, row1.top, +1), (row2, row2.y, -1)):
        for finger, column in ((0, 0), (3, 3), (6, 7)):
            gate_x, gate_y = gate_bar(cell, [row.gate(finger)], edge, side, via=False)
            hline(cell, kit.METAL1, row.column(column), gate_x, gate_y)
            vline(cell, kit.METAL1, row.column(column), edge, gate_y)

    # IN
    # Both halves join on a riser at the left edge, and fb never comes to this side.
    hline(cell, kit.METAL2, IN_RISER, in_top[0], in_top[1])
    hline(cell, kit.METAL2, IN_RISER, in_bottom[0], in_bottom_track)
    for y in (in_bottom_track, in_top[1]):
        via2(cell, IN_RISER, y)
    vline(cell, kit.METAL3, IN_RISER, in_bottom_track, in_top[1], PAD)
    pin_half = PAD / 2
    block.pin("in", kit.METAL2, 0.0, in_top[1] - pin_half, 0.8, in_top[1] + pin_half)
    kit.label(cell, "in", kit.METAL2, 0.4, in_top[1])

    # FB
    # The row 2 half drops on Metal4 through the tail block to the bottom edge, over a vss
    # Metal3 shield where it crosses the in track, and the row 1 half comes down the right edge.
    via1(cell, fb_bottom[0], fb_bottom[1])
    via2(cell, fb_bottom[0], fb_bottom[1])
    kit.vias(cell, kit.METAL3, kit.METAL4, fb_bottom[0] - PAD / 2, fb_bottom[1] - PAD / 2,
             fb_bottom[0] + PAD / 2, fb_bottom[1] + PAD / 2)
    kit.vias(cell, kit.METAL1, kit.METAL3, fb_bottom[0] - PAD / 2, FB_FOOT - PAD / 2,
             fb_bottom[0] + PAD / 2, FB_FOOT + PAD / 2)
    vline(cell, kit.METAL3, fb_bottom[0], FB_FOOT - PAD / 2, tail_strap + pin_half, SHIELD)
    vline(cell, kit.METAL4, fb_bottom[0], FB_FOOT - PAD / 2, fb_bottom[1], PAD)
    hline(cell, kit.METAL4, fb_bottom[0], FB_RISER, FB_FOOT)
    hline(cell, kit.METAL2, fb_top[0], FB_RISER, fb_top[1])
    via2(cell, FB_RISER, fb_top[1])
    kit.vias(cell, kit.METAL3, kit.METAL4, FB_RISER - PAD / 2, fb_top[1] - PAD / 2,
             FB_RISER + PAD / 2, fb_top[1] + PAD / 2)
    vline(cell, kit.METAL4, FB_RISER, FB_FOOT, fb_top[1], PAD)
    block.pin("fb", kit.METAL4, FB_RISER - pin_half, 0.0, FB_RISER + pin_half, FB_FOOT)
    kit.label(cell, "fb", kit.METAL4, FB_RISER, FB_FOOT / 2)

    # TAIL UNITS
    # xm5 and xm6 are drawn as one four-finger device of 10 um fingers, so the pair sits on it
    # without a wider block.
    tail = Fingers(row2.column(3) - 0.15 - 2 * 3.38, TAIL_Y, 3.0, 4, 10.0)
    place(cell, tail_device, tail)
    for index in (1, 3, 4, 6):
        vline(cell, kit.METAL1, row2.column(index), tail_strap - PAD / 2, row2.y)
        via1(cell, row2.column(index), tail_strap)
    for index in (1, 3):
        vline(cell, kit.METAL1, tail.column(index), tail.top, tail_strap + PAD / 2)
        via1(cell, tail.column(index), tail_strap)
    hline(cell, kit.METAL2, row2.column(1), row2.column(6), tail_strap)
    kit.label(cell, "tail", kit.METAL2, row2.column(3), tail_strap)

    vbn = gate_bar(cell, [tail.gate(index) for index in range(4)], tail.y, -1, each=True)
    for index in (0, 2, 4):
        vline(cell, kit.METAL1, tail.column(index), 0.5, tail.y)
    hline(cell, kit.METAL2, PAD / 2, sum(tail.gate(3)) / 2, vbn[1])
    block.pin("vbn", kit.METAL2, 0.0, vbn[1] - pin_half, 0.8, vbn[1] + pin_half)
    kit.label(cell, "vbn", kit.METAL2, 0.4, vbn[1])

    # LOAD MIRROR
    # One row of four 6 um fingers, xm3 xm4 xm4 xm3, so x is the single middle drain.
    load = Fingers(x_mid - 0.15 - 2 * 2.38, LOAD_Y, 2.0, 4, 6.0)
    place(cell, load_device, load)
    nl_strap = gate_bar(cell, [load.gate(index) for index in range(4)], load.y, -1, each=True)[1]
    for index in (0, 4):
        vline(cell, kit.METAL1, load.column(index), nl_strap - PAD / 2, load.y)
        via1(cell, load.column(index), nl_strap)
    hline(cell, kit.METAL2, load.column(0), load.column(4), nl_strap)
    kit.label(cell, "nl", kit.METAL2, load.column(0), nl_strap)

    # nl risers from the pair drains, one each side of x
    via2(cell, x_right, upper)
    via2(cell, x_left, lower)
    via2(cell, x_left, nl_strap)
    via2(cell, x_right, nl_strap)
    vline(cell, kit.METAL3, x_right, upper, nl_strap, PAD)
    vline(cell, kit.METAL3, x_left, lower, nl_strap, PAD)

    # x riser and exit
    via1(cell, load.column(2), X_EXIT_Y)
    via2(cell, load.column(2), X_EXIT_Y)
    vline(cell, kit.METAL3, x_mid, lower, X_EXIT_Y, PAD)
    hline(cell, kit.METAL3, x_mid, RIGHT - PAD / 2, X_EXIT_Y)
    block.pin("x", kit.METAL3, RIGHT - 0.8, X_EXIT_Y - pin_half, RIGHT, X_EXIT_Y + pin_half)
    kit.label(cell, "x", kit.METAL3, RIGHT - 0.4, X_EXIT_Y)

    # WELL TIE AND VDDA STRAP
    well_tie = kit.pcell("ntap1", w=f"{load.right - load.x:.2f}u", l="1u")
    tie_y = load.top + 0.9
    cell.add(gdstk.Reference(well_tie, (load.x, tie_y)))
    for index in (1, 3):
        vline(cell, kit.METAL1, load.column(index), load.top, tie_y + 0.5)
    kit.rect(cell, kit.NWELL, load.x - 1.2, load.y - 1.0, load.right + 1.2, TOP)
    block.pin("vdda", kit.METAL1, 0.0, tie_y - 0.1, RIGHT, TOP)
    kit.label(cell, "vdda", kit.METAL1, RIGHT / 2, TOP - 0.4)

    # SUBSTRATE TIES AND VSS STRAP
    tie_height = ROW1_Y + 6.0
    substrate_tie = kit.pcell("ptap1", w="0.8u", l=f"{tie_height - 0.5:.2f}u")
    for x in (TIE_LEFT, TIE_RIGHT):
        cell.add(gdstk.Reference(substrate_tie, (x, 0.5)))
        kit.rect(cell, kit.METAL1, x + 0.15, 0.5, x + 0.65, tie_height - 0.2)
    block.pin("vss", kit.METAL1, 0.0, 0.0, RIGHT, 1.0)
    kit.label(cell, "vss", kit.METAL1, RIGHT / 2, 0.5)

    # thick gate oxide over the whole block, so no marker edge falls between devices
    kit.rect(cell, kit.THICKGATEOX, 0.0, 0.0, RIGHT, TOP)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "ota.gds")
