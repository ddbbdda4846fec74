import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from bias import STRIP, TAP_GAP, TAP_WIDTH, mos, pin, place, tap_column, via_column, via_row


def draw():
    cell = gdstk.Cell("reset_switch")
    block = kit.Block(cell)
    switch, (hold, vbase), right = mos(1, 1)

    # PLACEMENT
    switch_x, switch_y = 2.5, 3.0
    place(cell, switch, switch_x, switch_y)
    tap_x = switch_x - TAP_GAP - TAP_WIDTH
    tap = tap_column(cell, tap_x, switch_y - 1.0, switch_y + 1.0)
    width = switch_x + right + 2.0

    # VSS
    pin(block, "vss", kit.METAL1, 0, 0, width, 1.2)
    kit.rect(cell, kit.METAL1, tap - STRIP / 2, 0.6, tap + STRIP / 2, switch_y)

    # HOLD AND VBASE
    middle = switch_y + 0.5
    for net, x, edge, inner in (("hold", switch_x + hold, 0, 0.6), ("vbase", switch_x + vbase, width, width - 0.6)):
        via_column(cell, kit.VIA1, x, switch_y + 0.05, switch_y + 0.95)
        kit.rect(cell, kit.METAL2, x, middle - STRIP / 2, edge, middle + STRIP / 2)
        pin(block, net, kit.METAL2, edge, middle - STRIP / 2, inner, middle + STRIP / 2)

    # RST
    bar_y = switch_y - 0.53
    via_row(cell, kit.VIA1, switch_x + 0.4, switch_x + 1.28, bar_y)
    kit.rect(cell, kit.METAL2, switch_x + 0.4, bar_y - STRIP / 2, width, bar_y + STRIP / 2)
    pin(block, "rst", kit.METAL2, width - 0.6, bar_y - STRIP / 2, width, bar_y + STRIP / 2)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "reset_switch.gds")
