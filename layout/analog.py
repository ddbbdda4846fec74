import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core
import kit
import level_shifter
import level_shifter_down

CHANNEL = 7.0     # between the shifters and the core, for the control wires
EDGE = 3.0        # left of the shifters, for the input wires
SPLIT = 1.0       # between the two shifters' substrate ties
DOWN_GAP = 3.0    # between the down-shifter and the core, for the flag pair


def draw():
    cell = gdstk.Cell("analog")
    block = kit.Block(cell)

    # CORE
    core_block = kit.Placed(cell, core.draw(), 0.0, 0.0)
    core_top = core_block.pin("vdda")[1][3]

    # SHIFTERS
    # sleep above a shared vss strip, rst flipped below it, both with their outputs facing the core
    sleep_drawn = level_shifter.draw()
    width = sleep_drawn.cell.bounding_box()[1][0]
    height = sleep_drawn.cell.bounding_box()[1][1]
    left = -CHANNEL - width
    sleep_block = kit.Placed(cell, sleep_drawn, left, 0.0)
    rst_block = kit.Placed(cell, level_shifter.draw(), left, -height - SPLIT, flip=True)
    edge = left - EDGE

    # VSS
    kit.rect(cell, kit.METAL1, left, -SPLIT - 0.8, 0.0, 0.8)

    # VDDA
    # one Metal5 riser through both shifters' vdda straps up to the core's rail
    _, rail = core_block.pin("vdda")
    kit.rect(cell, kit.METAL3, left, rail[1], 0.0, rail[3])
    riser = left + 8.0
    for shifter in (sleep_block, rst_block):
        _, strap = shifter.pin("vdda")
        kit.vias(cell, kit.METAL1, kit.METAL5, riser - 0.6, strap[1] + 0.1, riser + 0.6, strap[3] - 0.1)
    kit.vias(cell, kit.METAL3, kit.METAL5, riser - 0.6, rail[1], riser + 0.6, rail[3])
    bottom = rst_block.pin("vdda")[1][1] + 0.1
    kit.rect(cell, kit.METAL5, riser - 0.6, bottom, riser + 0.6, rail[3])
    block.pins["vdda"] = [(kit.METAL3, (left, rail[1], rail[2], rail[3]))]

    # VDDL
    # a Metal4 riser through both vddl straps to the top edge
    vddl_x = kit.centre(sleep_block.pin("vddl")[1])[0]
    for shifter in (sleep_block, rst_block):
        _, strap = shifter.pin("vddl")
        kit.vias(cell, kit.METAL1, kit.METAL4, vddl_x - 0.6, strap[1] + 0.1, vddl_x + 0.6, strap[3] - 0.1)
    kit.rect(cell, kit.METAL4, vddl_x - 0.6, rst_block.pin("vddl")[1][1] + 0.1, vddl_x + 0.6, core_top + 2.0)
    block.pins["vddl"] = [(kit.METAL4, (vddl_x - 0.6, core_top + 1.2, vddl_x + 0.6, core_top + 2.0))]

    # SLEEP AND SLEEPB
    # Metal3 from the shifter, down to Metal2 to cross the strap into the core
    _, out = sleep_block.pin("out")
    _, target = core_block.pin("sleep")
    jog = -3.0
    kit.hwire(cell, kit.METAL3, out[0], jog + 0.25, kit.centre(out)[1], width=0.3)
    kit.via_at(cell, kit.METAL2, kit.METAL3, jog, kit.centre(out)[1])
    kit.vwire(cell, kit.METAL2, jog, kit.centre(target)[1] - 0.15, kit.centre(out)[1] + 0.25, width=0.3)
    kit.hwire(cell, kit.METAL2, jog - 0.15, target[2], kit.centre(target)[1], width=0.3)
    _, outb = sleep_block.pin("outb")
    _, target = core_block.pin("sleepb")
    jog = -5.0
    kit.hwire(cell, kit.METAL3, outb[0], jog + 0.2, kit.centre(outb)[1], width=0.3)
    kit.vwire(cell, kit.METAL3, jog, kit.centre(outb)[1] - 0.15, kit.centre(target)[1] + 0.25, width=0.4)
    kit.via_at(cell, kit.METAL2, kit.METAL3, jog, kit.centre(target)[1])
    kit.hwire(cell, kit.METAL2, jog, target[2], kit.centre(target)[1], width=0.3)

    # RST
    # Metal4 from below the shifter strip to the core's rst band
    _, out = rst_block.pin("out")
    _, target = core_block.pin("rst")
    jog = -4.0
    kit.hwire(cell, kit.METAL3, out[0], jog + 0.25, kit.centre(out)[1], width=0.3)
    kit.via_at(cell, kit.METAL3, kit.METAL4, jog, kit.centre(out)[1])
    kit.vwire(cell, kit.METAL4, jog, kit.centre(out)[1], kit.centre(target)[1] + 0.2)
    kit.hwire(cell, kit.METAL4, jog - 0.2, target[2], kit.centre(target)[1])

    # DOWN-SHIFTER
    # above the sleep shifter and IN, its flag and flagb tracks level with the core's pins
    down = level_shifter_down.draw()
    (_, down_flagb), = down.pins["flagb"]
    _, core_flagb = core_block.pin("flagb")
    down_x = -DOWN_GAP - down.size[0]
    down_y = kit.centre(core_flagb)[1] - kit.centre(down_flagb)[1]
    down_block = kit.Placed(cell, down, down_x, down_y)
    for net in ("flag", "flagb"):
        _, pin = down_block.pin(net)
        _, target = core_block.pin(net)
        y = kit.centre(pin)[1]
        kit.via23(cell, pin[2] - 0.2, y)
        kit.hwire(cell, kit.METAL2, pin[2] - 0.2 - kit.PAD2 / 2, target[2], y, width=kit.PAD2)

    # vddl from the riser, vss down through the sleep shifter to the shared strip on Metal4
    _, down_vddl = down_block.pin("vddl")
    tap_x = down_block.x + 1.0
    kit.vias(cell, kit.METAL1, kit.METAL4, tap_x - 0.4, down_vddl[1] + 0.1, tap_x + 0.4, down_vddl[3] - 0.1)
    kit.rect(cell, kit.METAL4, vddl_x, down_vddl[1] + 0.1, tap_x + 0.4, down_vddl[3] - 0.1)
    _, down_vss = down_block.pin("vss")
    drop_x = down_block.x + 6.0
    kit.vias(cell, kit.METAL1, kit.METAL4, drop_x - 0.4, down_vss[1], drop_x + 0.4, down_vss[3])
    kit.vias(cell, kit.METAL1, kit.METAL4, drop_x - 0.4, -SPLIT - 0.7, drop_x + 0.4, 0.7)
    kit.rect(cell, kit.METAL4, drop_x - 0.3, -SPLIT - 0.7, drop_x + 0.3, down_vss[3])

    # FB STRAP
    # closes the peak-detect loop: the core's fb corner down onto its hold band
    _, hold = core_block.pin("hold")
    _, fb = core_block.pin("fb")
    strap_x, hold_y = kit.centre(fb)[0], kit.centre(hold)[1]
    kit.rect(cell, kit.METAL4, fb[0], hold_y, fb[2], fb[1])
    kit.vias(cell, kit.METAL3, kit.METAL4, strap_x - 0.3, hold_y - 0.3, strap_x + 0.3, hold_y + 0.3)

    # PORTS
    _, pin = core_block.pin("in")
    block.pin("in", kit.METAL2, edge, pin[1], pin[2], pin[3])
    for net, shifter in (("sleep_in", sleep_block), ("rst_in", rst_block)):
        _, pin = shifter.pin("in")
        block.pin(net, kit.METAL3, edge, pin[1], pin[2], pin[3])
    for net in ("vss", "ibias", "vbase", "out"):
        block.pins[net] = core_block.pins[net]
    _, pin = down_block.pin("pf")
    block.pin("pf", kit.METAL3, edge, pin[1], pin[2], pin[3])

    # PROBED NETS
    # the core's and shifters' inner nets, labelled again in this top cell
    probes = {"sleep": sleep_block.pin("out"), "sleepb": sleep_block.pin("outb"),
              "rst": rst_block.pin("out"), "rstb": rst_block.pin("outb"), "hold": (kit.METAL3, hold)}
    for net, (layer, rect) in probes.items():
        kit.label(cell, net, layer, *kit.centre(rect))
    for net, layer, x, y in core_block.labels("x", "nl", "tail", "vbn"):
        kit.label(cell, net, layer, x, y)

    block.label_ports()
    return block


if __name__ == "__main__":
    kit.write(draw().cell, kit.ROOT / "build" / "gds" / "analog.gds")
