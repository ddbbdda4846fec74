import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from bias import STRIP, TAP_GAP, TAP_WIDTH, UNIT_L, UNIT_PITCH, UNIT_W, pin, place, stack, tied_device, unit, via_column, via_row

RING = 1.05  # isolbox well ring, outer NWell edge to the inner p-well
MARGIN = 0.8  # inner NWell edge to the p-well taps (NW.f1 asks 0.62)


def isolated_follower():
    """xmf and its two p-well taps inside the isolbox, drawn around the inner origin."""
    device, strips, (left_tap, right_tap) = tied_device("follower_device", 2 * UNIT_W, UNIT_L, ng=2)
    device_x = -(left_tap - TAP_WIDTH / 2 - MARGIN)
    device_y = 3.0  # gate contacts and tap ends 2 um clear of the ring
    inner_x = right_tap + TAP_WIDTH / 2 + MARGIN + device_x
    inner_y = device_y + UNIT_W + 1.0
    box = kit.pcell("isolbox", l=f"{inner_x + 2 * RING:.2f}u", w=f"{inner_y + 2 * RING:.2f}u", cont_ring="O")

    cell = gdstk.Cell("isolated_follower")
    place(cell, box, 0, 0)
    place(cell, device, device_x, device_y)
    return cell, [device_x + x for x in strips], device_y, inner_x, inner_y


def draw():
    cell = gdstk.Cell("follower")
    block = kit.Block(cell)
    isolated, strips, device_y, inner_x, inner_y = isolated_follower()
    sink, (_, sink_drain), (left_tap, right_tap) = unit()

    # PLACEMENT
    # The sinks sit level with xmf so that one Metal3 run joins all three at the same height.
    box_x, box_y = 1.0 + RING, 2.0 + RING
    place(cell, isolated, box_x, box_y)
    sink_y = box_y + device_y
    sink_x = box_x + inner_x + RING + 2.0 + TAP_GAP + TAP_WIDTH
    for index in range(2):
        place(cell, sink, sink_x + index * UNIT_PITCH, sink_y)
    width = sink_x + UNIT_PITCH + right_tap + TAP_WIDTH / 2 + 1.5
    strap_y = box_y + inner_y + 0.4
    height = strap_y + 1.2

    # SUPPLIES
    # The VDDA strap lies on the top side of the isolbox ring's Metal1, which ties the ring.
    pin(block, "vss", kit.METAL1, 0, 0, width, 1.2)
    pin(block, "vdda", kit.METAL1, 0, strap_y, width, height)
    for index in range(3):
        tap_x = sink_x + left_tap + index * UNIT_PITCH
        kit.rect(cell, kit.METAL1, tap_x - STRIP / 2, 0.6, tap_x + STRIP / 2, sink_y - 0.5)

    # FOLLOWER DRAIN
    drain_x = box_x + strips[1]
    via_column(cell, kit.VIA1, drain_x, sink_y + 1.0, sink_y + UNIT_W - 1.0)
    kit.rect(cell, kit.METAL2, drain_x - STRIP / 2, sink_y + UNIT_W - 1.0, drain_x + STRIP / 2, height - 0.1)
    via_row(cell, kit.VIA1, drain_x - 0.5, drain_x + 0.5, strap_y + 0.6)

    # HOLD
    bar_y = sink_y - 0.53
    via_row(cell, kit.VIA1, box_x + strips[0] + 0.3, box_x + strips[2] - 0.3, bar_y)
    kit.rect(cell, kit.METAL2, 0, bar_y - STRIP / 2, box_x + strips[0] + 0.3, bar_y + STRIP / 2)
    pin(block, "hold", kit.METAL2, 0, bar_y - STRIP / 2, 0.6, bar_y + STRIP / 2)

    # VBN
    for index in range(2):
        via_row(cell, kit.VIA1, sink_x + index * UNIT_PITCH + 0.5, sink_x + index * UNIT_PITCH + 2.9, bar_y)
    kit.rect(cell, kit.METAL2, sink_x + 0.5, bar_y - STRIP / 2, width, bar_y + STRIP / 2)
    pin(block, "vbn", kit.METAL2, width - 0.6, bar_y - STRIP / 2, width, bar_y + STRIP / 2)

    # OUT
    # Both follower sources, the p-well taps and the two sink drains meet on one Metal3 run.
    out_y = sink_y + UNIT_W - 2.0
    for x in (box_x + strips[0], box_x + strips[2], sink_x + sink_drain, sink_x + UNIT_PITCH + sink_drain):
        stack(cell, x, out_y)
    kit.rect(cell, kit.METAL3, box_x + strips[0] - STRIP / 2, out_y - STRIP / 2, width, out_y + STRIP / 2)
    pin(block, "out", kit.METAL3, width - 0.6, out_y - STRIP / 2, width, out_y + STRIP / 2)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "follower.gds")
