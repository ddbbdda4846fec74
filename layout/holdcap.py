import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

UNITS = 6                # active 4 x 4 inside a ring of dummies
PITCH = 11.0             # above 10.86 so neighbouring top plates keep the TopMetal1 space
SIDE = 9.1               # MIM edge of one unit
PLATE = (0.14, 8.96)     # TopMetal1 top plate inside the unit, as the PCell draws it
MARGIN = 3.4             # Metal5 sheet beyond the outer MIM edges, room for the dummy ties
BRIDGE = (2.5, 6.6)      # TopMetal1 links between neighbouring hold plates
TIE_REACH = 3.0          # dummy top plates run this far past their MIM edge
TOP_VIA1 = 0.42
TOP_METAL1_SPACE = 1.84    # TM1.b with 0.2 um to spare


def active(column, row):
    return 1 <= column <= UNITS - 2 and 1 <= row <= UNITS - 2


def tie_dummy(cell, column, row):
    # Each dummy top plate runs outward past the array edge and drops to the Metal5 sheet there,
    # so that every TopVia1 stays clear of the MIM.
    x0, y0 = column * PITCH, row * PITCH
    if column == 0:
        box = (x0 - TIE_REACH, y0 + PLATE[0], x0 + PLATE[0], y0 + PLATE[1])
    elif column == UNITS - 1:
        box = (x0 + PLATE[1], y0 + PLATE[0], x0 + SIDE + TIE_REACH, y0 + PLATE[1])
    elif row == 0:
        box = (x0 + PLATE[0], y0 - TIE_REACH, x0 + PLATE[1], y0 + PLATE[0])
    else:
        box = (x0 + PLATE[0], y0 + PLATE[1], x0 + PLATE[1], y0 + SIDE + TIE_REACH)
    kit.rect(cell, kit.TOPMETAL1, *box)

    horizontal = column in (0, UNITS - 1)
    if horizontal:
        centre = box[0] + 0.5 if column == 0 else box[2] - 0.5 - TOP_VIA1
        spots = [(centre, y0 + offset) for offset in (1.5, 4.34, 7.2)]
    else:
        centre = box[1] + 0.5 if row == 0 else box[3] - 0.5 - TOP_VIA1
        spots = [(x0 + offset, centre) for offset in (1.5, 4.34, 7.2)]
    for x, y in spots:
        kit.rect(cell, kit.TOPVIA1, x, y, x + TOP_VIA1, y + TOP_VIA1)


def draw():
    cell = gdstk.Cell("holdcap_array")
    unit = kit.pcell("cmim", w=f"{SIDE}u", l=f"{SIDE}u")

    # UNIT ARRAY
    for column in range(UNITS):
        for row in range(UNITS):
            cell.add(gdstk.Reference(unit, (column * PITCH, row * PITCH)))
            if not active(column, row):
                tie_dummy(cell, column, row)

    # BOTTOM PLATE SHEET
    span = (UNITS - 1) * PITCH + SIDE
    low, high = -MARGIN, span + MARGIN
    kit.rect(cell, kit.METAL5, low, low, high, high)

    # HOLD PLATES
    for column in range(1, UNITS - 1):
        for row in range(1, UNITS - 1):
            x0, y0 = column * PITCH, row * PITCH
            if column < UNITS - 2:
                kit.rect(cell, kit.TOPMETAL1, x0 + PLATE[1], y0 + BRIDGE[0], x0 + PITCH + PLATE[0], y0 + BRIDGE[1])
            if row < UNITS - 2:
                kit.rect(cell, kit.TOPMETAL1, x0 + BRIDGE[0], y0 + PLATE[1], x0 + BRIDGE[1], y0 + PITCH + PLATE[0])

    # HOLD EXIT
    # TopMetal2 leaves from the link between the two middle plates of the top active row and
    # runs up the gap between two dummies, clear of every plate.
    middle = UNITS // 2
    exit_x = ((middle - 1) * PITCH + PLATE[1] + middle * PITCH + PLATE[0]) / 2
    link_y = (UNITS - 2) * PITCH + (BRIDGE[0] + BRIDGE[1]) / 2
    kit.rect(cell, kit.TOPVIA2, exit_x - 0.45, link_y - 0.45, exit_x + 0.45, link_y + 0.45)
    landing_y = (UNITS - 1) * PITCH + SIDE + TIE_REACH + TOP_METAL1_SPACE + 1.05
    kit.rect(cell, kit.TOPMETAL2, exit_x - 1.0, link_y - 1.0, exit_x + 1.0, landing_y + 1.0)
    stack = kit.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal2", vn_columns=2, vn_rows=2,
                      vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1)
    cell.add(gdstk.Reference(stack, (exit_x, landing_y)))
    kit.rect(cell, kit.METAL3, exit_x - 0.6, landing_y - 0.3, exit_x + 0.6, landing_y + 1.05)

    # SUBSTRATE TIES
    # Ties under the strap keep the substrate on vss, so that the extracted hold exit does not
    # couple to a floating node.
    tap = kit.pcell("ptap1", w="1u", l="1u")
    drop = kit.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    for index in range(5):
        x = low + 2.0 + index * (high - low - 5.0) / 4
        cell.add(gdstk.Reference(tap, (x, low + 0.5)))
        cell.add(gdstk.Reference(drop, (x + 0.5, low + 1.0)))

    # BLOCK WITH ITS ORIGIN AT THE LOWER LEFT
    top = gdstk.Cell("holdcap")
    top.add(gdstk.Reference(cell, (MARGIN, MARGIN)))
    block = kit.Block(top)
    exit_x += MARGIN
    height = landing_y + 1.05 + MARGIN
    block.pin("hold", kit.METAL3, exit_x - 0.6, height - 0.8, exit_x + 0.6, height)
    kit.label(top, "hold", kit.METAL3, exit_x, height - 0.4)
    block.pin("vss", kit.METAL5, 0.0, 0.0, high - low, 2.0)
    kit.label(top, "vss", kit.METAL5, (high - low) / 2, 1.0)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "holdcap.gds")
