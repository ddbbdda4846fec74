import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from ota import PAD, Fingers, gate_bar, hline, place, via1, via2, vline
import ota

# FLOORPLAN
# Same height and straps as the OTA, so the two abut with x, vdda and vss meeting at the edge.
TOP = ota.TOP
X_Y = ota.X_EXIT_Y
MIRROR_X = 1.2
BLEED_Y = 12.5
SLOT = 2.0               # bleed mirror row pitch
SLOTS = ("dummy", "xm5", "xm6", "xm7", "xm4", "xm8", "xm9", "dummy")


def bleed_gate(cell, fingers):
    """Contact an L = 8 um gate just above its Activ, at the middle of the finger."""
    x = (fingers.x + fingers.right) / 2
    top = fingers.top
    kit.rect(cell, kit.GATPOLY, x - 0.5, top, x + 0.5, top + 0.45)
    kit.rect(cell, kit.CONT, x - 0.08, top + 0.22, x + 0.08, top + 0.38)
    kit.rect(cell, kit.METAL1, x - 0.45, top + 0.1, x + 0.45, top + 0.5)
    return x, top + 0.3


def draw():
    cell = gdstk.Cell("rectifier")
    block = kit.Block(cell)

    mirror_device = kit.pcell("pmosHV", w="3u", l="2u", ng=2)
    replica_device = kit.pcell("pmosHV", w="1.5u", l="2u", ng=1)
    bleed_device = kit.pcell("nmosHV", w="1u", l="8u", ng=1)

    # RECTIFYING MIRROR
    # xm1 and xm2 share the middle source, xm1 drain on the left next to the x pin.
    mirror = Fingers(MIRROR_X, X_Y + 0.45, 2.0, 2, 1.5)
    place(cell, mirror_device, mirror)
    gate_x, gate_y = gate_bar(cell, [mirror.gate(0), mirror.gate(1)], mirror.y, -1, via=False)
    x_drain, supply, hold_x = mirror.column(0), mirror.column(1), mirror.column(2)
    vline(cell, kit.METAL1, x_drain, gate_y, mirror.y)
    hline(cell, kit.METAL1, x_drain, gate_x, gate_y)
    via1(cell, x_drain, gate_y)
    via2(cell, x_drain, gate_y)
    hline(cell, kit.METAL3, PAD / 2, x_drain, gate_y)
    block.pin("x", kit.METAL3, 0.0, gate_y - PAD / 2, 0.8, gate_y + PAD / 2)
    kit.label(cell, "x", kit.METAL3, 0.4, gate_y)

    # BLEED MIRROR
    # Eight rows of the 1/8 device, mirrored so that drains face the hold line on the left and
    # sources the vss line on the right. xm4 sits in the fifth row, dummies at both ends.
    bleed_x = hold_x - 0.15
    rows = []
    for index, name in enumerate(SLOTS):
        fingers = Fingers(bleed_x, BLEED_Y + index * SLOT, 8.0, 1, 1.0)
        cell.add(gdstk.Reference(bleed_device, (fingers.right, fingers.y), rotation=3.141592653589793,
                                 x_reflection=True))
        rows.append((name, fingers))
    drain_x = bleed_x + 0.15
    source_x = bleed_x + 8.53
    nb_x = bleed_x + 4.34
    first, last = rows[0][1], rows[-1][1]
    vline(cell, kit.METAL1, source_x, 0.5, last.top)
    for name, fingers in rows:
        gate = bleed_gate(cell, fingers)
        middle = fingers.y + 0.5
        if name == "dummy":
            kit.rect(cell, kit.METAL1, fingers.x, gate[1] - 0.2, fingers.right, gate[1] + 0.2)
            vline(cell, kit.METAL1, drain_x, fingers.y, gate[1])
            vline(cell, kit.METAL1, source_x, fingers.y, gate[1])
            continue
        via1(cell, nb_x, gate[1])
        if name == "xm4":
            vline(cell, kit.METAL1, drain_x, fingers.y, gate[1])
            hline(cell, kit.METAL1, drain_x, nb_x, gate[1])
        else:
            via1(cell, drain_x, middle)

    # REPLICA
    # Off copy of xm2, same orientation, with its drain over the bleed gate line.
    replica = Fingers(nb_x - 2.53, mirror.y, 2.0, 1, 1.5)
    place(cell, replica_device, replica)
    replica_gate = gate_bar(cell, [replica.gate(0)], replica.top, +1, via=False)
    vline(cell, kit.METAL1, replica.column(0), replica.top, TOP - 1.0)
    hline(cell, kit.METAL1, replica.column(0), replica_gate[0], replica_gate[1])

    # nb and hold lines
    nb_top = mirror.y + 0.75
    via1(cell, replica.column(1), nb_top)
    vline(cell, kit.METAL2, nb_x, rows[1][1].top + 0.3, nb_top, PAD)
    hold_top = mirror.y + 0.75
    via1(cell, hold_x, hold_top)
    vline(cell, kit.METAL2, hold_x, 0.0, hold_top, PAD)
    block.pin("hold", kit.METAL2, hold_x - PAD / 2, 0.0, hold_x + PAD / 2, 0.8)
    kit.label(cell, "hold", kit.METAL2, hold_x, 0.4)
    kit.label(cell, "nb", kit.METAL2, nb_x, first.top + 2 * SLOT)

    # WELL TIE AND VDDA STRAP
    right = source_x + 0.8
    tie_y = ota.LOAD_Y + 6.9
    well_tie = kit.pcell("ntap1", w=f"{replica.right - mirror.x:.2f}u", l="1u")
    cell.add(gdstk.Reference(well_tie, (mirror.x, tie_y)))
    vline(cell, kit.METAL1, supply, mirror.top, tie_y + 0.5)
    kit.rect(cell, kit.NWELL, 0.5, mirror.y - 1.05, replica.right + 0.8, TOP)
    block.pin("vdda", kit.METAL1, 0.0, tie_y - 0.1, right, TOP)
    kit.label(cell, "vdda", kit.METAL1, right / 2, TOP - 0.4)

    # SUBSTRATE TIE AND VSS STRAP
    tie_x = bleed_x - 1.4
    substrate_tie = kit.pcell("ptap1", w="0.8u", l=f"{last.top - 0.5:.2f}u")
    cell.add(gdstk.Reference(substrate_tie, (tie_x, 0.5)))
    kit.rect(cell, kit.METAL1, tie_x + 0.15, 0.5, tie_x + 0.65, last.top - 0.2)
    block.pin("vss", kit.METAL1, 0.0, 0.0, right, 1.0)
    kit.label(cell, "vss", kit.METAL1, right / 2, 0.5)

    kit.rect(cell, kit.THICKGATEOX, 0.0, 0.0, right, TOP)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "rectifier.gds")
