import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from kit import Mos

# PLACEMENT
# Nmos row on the vss rail, pmos row under the vddl rail, terminals facing one channel. The
# thin-oxide buffer sits at the left, outside the thick-oxide marker, with pf leaving on that side.
VSS_RAIL = (0.0, 0.8)
N_EDGE = 2.5
PITCH = 0.55
CLEAR = 0.9
LV_X = 1.5
HV_X = 6.1
TRACKS = [("pf",), ("flagb",), ("flag",), ("qb",), ("q",)]

NMOS_LV = [Mos("xmo_n", "nmos", 0.5, 0.13, "pf", "qb", "vss")]
NMOS_HV = [Mos("xmn_set", "nmosHV", 0.5, 0.5, "qb", "flag", "vss"),
           Mos("xmn_clear", "nmosHV", 0.5, 0.5, "q", "flagb", "vss")]
PMOS_LV = [Mos("xmo_p", "pmos", 1.0, 0.13, "pf", "qb", "vddl")]
PMOS_HV = [Mos("xmp_qb", "pmosHV", 0.3, 0.5, "qb", "q", "vddl"),
           Mos("xmp_q", "pmosHV", 0.3, 0.5, "q", "qb", "vddl")]


def draw():
    cell = gdstk.Cell("level_shifter_down")
    block = kit.Block(cell)

    # DEVICES
    track_y = {net: N_EDGE + CLEAR + PITCH * index for index, group in enumerate(TRACKS) for net in group}
    p_edge = max(track_y.values()) + CLEAR
    rail = (p_edge + 1.0 + 0.6, p_edge + 1.0 + 0.6 + 1.2)
    stubs, _ = kit.mos_row(cell, NMOS_LV, LV_X, N_EDGE, True, "vss", VSS_RAIL[1])
    more, n_end = kit.mos_row(cell, NMOS_HV, HV_X, N_EDGE, True, "vss", VSS_RAIL[1])
    stubs += more
    more, _ = kit.mos_row(cell, PMOS_LV, LV_X, p_edge, False, "vddl", rail[0])
    stubs += more
    more, p_end = kit.mos_row(cell, PMOS_HV, HV_X, p_edge, False, "vddl", rail[0])
    stubs += more
    width = max(n_end, p_end) + 0.5
    height = rail[1] + 0.55

    # CHANNEL
    spans = kit.channel(cell, stubs, track_y, {"pf": [0.0], "flag": [width], "flagb": [width]})

    # RAILS, TAPS AND WELLS
    kit.rect(cell, kit.METAL1, 0.0, VSS_RAIL[0], width, VSS_RAIL[1])
    kit.rect(cell, kit.METAL1, 0.0, rail[0], width, rail[1])
    for x in (0.4, width - 1.2):
        kit.ptap(cell, x, VSS_RAIL[0] + 0.3)
    kit.ntap(cell, LV_X, rail[0] + 0.1)
    kit.ntap(cell, HV_X, rail[0] + 0.1)
    well_bottom = p_edge - 0.75
    kit.rect(cell, kit.NWELL, 0.7, well_bottom, 3.11, height)
    kit.rect(cell, kit.NWELL, HV_X - 0.9, well_bottom, width, height)
    kit.rect(cell, kit.THICKGATEOX, HV_X - 0.9, 0.0, width, height)

    # PINS
    half = 0.15
    block.pin("vss", kit.METAL1, 0.0, VSS_RAIL[0], width, VSS_RAIL[1])
    block.pin("vddl", kit.METAL1, 0.0, rail[0], width, rail[1])
    block.pin("pf", kit.METAL3, 0.0, track_y["pf"] - half, 0.4, track_y["pf"] + half)
    for net in ("flag", "flagb"):
        block.pin(net, kit.METAL3, width - 0.4, track_y[net] - half, width, track_y[net] + half)
    block.label_ports()
    for net in ("q", "qb"):
        kit.label(cell, net, kit.METAL3, sum(spans[net]) / 2, track_y[net])
    block.size = (width, height)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "level_shifter_down.gds")
    print(f"level_shifter_down {block.size[0]:.2f} x {block.size[1]:.2f} um")
