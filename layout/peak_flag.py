import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from kit import Mos

# FLOORPLAN
# Two stacks, each a row pair around a channel of Metal3 tracks. The lower stack holds chg and
# its pull-downs with the copy at the left corner nearest the rectifier, the upper stack the
# reference, the comparator load and the Schmitt trigger. Metal4 links join nets of both channels.
LEFT = 2.0            # corridor for the exits to the core
P1_RAIL = (0.55, 1.75)
P1_EDGE = 2.8
PITCH = 0.55
CLEAR = 0.9           # row edge to the nearest track
STRAP = 1.2
ROW_GAP = 0.6         # deepest Activ to its strap

# A short gate's contact is led out past its right strip, so a device gated by chg or sense has a
# quiet net on its right, to keep drain-to-gate coupling off those slow nodes.
SENSE_ROWS = (
    [Mos("xmp_copy", "pmosHV", 0.4, 1.6, "chg", "x", "vdda", space=0.4),
     Mos("xmp_asleep", "pmosHV", 0.3, 0.5, "sense", "sleepb", "vdda"),
     Mos("xmp_clamp", "pmosHV", 0.3, 0.5, "chg", "vss", "vss")],
    [Mos("xmp_sleepb", "pmosHV", 0.3, 0.5, "vdda", "sleep", "sleepb"),
     Mos("xmp_flagb", "pmosHV", 0.6, 0.5, "vdda", "flag", "flagb")],
    [Mos("xmn_rst", "nmosHV", 0.3, 0.5, "chg", "rst", "vss"),
     Mos("xmn_sleep", "nmosHV", 0.3, 0.5, "chg", "sleep", "vss"),
     Mos("xmn_chg", "nmosHV", 0.5, 0.5, "sense", "chg", "tail"),
     Mos("xmn_sink", "nmosHV", 0.6, 24.0, "chg", "vbn", "vss"),
     Mos("xmn_sleepb", "nmosHV", 0.3, 0.5, "vss", "sleep", "sleepb"),
     Mos("xmn_flagb", "nmosHV", 0.3, 0.5, "vss", "flag", "flagb")],
)
COPY_X = 4.0

SCHMITT_ROWS = (
    [Mos("xmn_ref", "nmosHV", 0.5, 0.5, "mirror", "vref", "tail"),
     Mos("xmn_tail", "nmosHV", 0.6, 1.6, "tail", "vbn", "vss", space=3.4),
     Mos("xmn_lower", "nmosHV", 0.3, 0.5, "lower", "sense", "vss"),
     Mos("xmn_output", "nmosHV", 0.3, 0.5, "flag", "sense", "lower"),
     Mos("xmn_feedback", "nmosHV", 0.3, 2.0, "lower", "flag", "vdda"),
     Mos("xmn_bias", "nmosHV", 0.6, 24.0, "vss", "vbn", "pbias")],
    [Mos("xmp_mirror", "pmosHV", 0.3, 2.0, "mirror", "mirror", "vdda"),
     Mos("xmp_sense", "pmosHV", 0.6, 2.0, "vdda", "mirror", "sense"),
     Mos("xmp_upper", "pmosHV", 0.3, 0.5, "upper", "sense", "vdda"),
     Mos("xmp_output", "pmosHV", 0.3, 0.5, "flag", "sense", "upper"),
     Mos("xmp_feedback", "pmosHV", 0.3, 2.0, "upper", "flag", "vss"),
     Mos("xmp_bias", "pmosHV", 0.3, 2.0, "vdda", "pbias", "pbias"),
     Mos("xmp_ref", "pmosHV", 0.3, 4.0, "vdda", "pbias", "vref"),
     Mos("xmp_replica", "pmosHV", 40.0, 0.5, "vref", "vss", "vss", fingers=20)],
)

# Tracks from the row below upwards; nets on one line keep their spans apart.
# chg takes the top track beside the short vss track, and sense has empty tracks beside it, because
# both nodes are driven by tens of nA and their wiring sets the flag's delay
SENSE_TRACKS = [("x",), ("sleepb",), ("sleep",), ("flagb",), ("rst",), ("tail",), ("sense", "vbn"), ("vss",),
                ("chg", "flag")]
# vref is high impedance, so it runs between the vss and vdda tracks, away from the switching nets
SCHMITT_TRACKS = [("tail", "lower"), ("vbn",), (), ("sense",), (), ("flag",), ("upper",), ("vss",),
                  ("vref",), ("vdda",), ("mirror", "pbias")]

# LINKS AND EXITS
# x positions of the Metal4 links, the ties from a channel to a strap, and the corridor exits
LINKS = {"tail": 5.6, "sense": 7.83, "flag": 18.5, "vbn": 22.53}
SENSE_TIES = {"vss": 11.44}
SCHMITT_TIES = {"vss": 27.5, "vdda": 18.6}
EXITS = {"sleep": (0.35, 8.9), "flagb": (0.9, 9.45), "flag": (1.45, 10.0)}
TAP_PITCH = 5.0


def tracks(groups, first):
    return {net: first + PITCH * index for index, group in enumerate(groups) for net in group}


def draw():
    cell = gdstk.Cell("peak_flag")
    block = kit.Block(cell)

    # LOWER STACK
    track_a = tracks(SENSE_TRACKS, P1_EDGE + CLEAR)
    n1_edge = max(track_a.values()) + CLEAR
    middle = (n1_edge + ROW_GAP + 0.6, n1_edge + ROW_GAP + 0.6 + STRAP)
    copy_group, latch_group, n1_devices = SENSE_ROWS
    lower, _ = kit.mos_row(cell, copy_group, COPY_X, P1_EDGE, True, "vdda", P1_RAIL[1])
    more, _ = kit.mos_row(cell, latch_group, LEFT + 35.0, P1_EDGE, True, "vdda", P1_RAIL[1])
    lower += more
    more, n1_end = kit.mos_row(cell, n1_devices, LEFT, n1_edge, False, "vss", middle[0])
    lower += more

    # UPPER STACK
    n2_edge = middle[1] + ROW_GAP + 0.6
    track_b = tracks(SCHMITT_TRACKS, n2_edge + CLEAR)
    p2_edge = max(track_b.values()) + CLEAR
    p2_rail = (p2_edge + 2.0 + ROW_GAP, p2_edge + 2.0 + ROW_GAP + STRAP)
    n2_devices, p2_devices = SCHMITT_ROWS
    upper, n2_end = kit.mos_row(cell, n2_devices, LEFT, n2_edge, True, "vss", middle[1])
    more, p2_end = kit.mos_row(cell, p2_devices, LEFT, p2_edge, False, "vdda", p2_rail[0])
    upper += more
    width = max(n1_end, n2_end, p2_end) - 0.5
    height = p2_rail[1] + 0.55
    strap_middle = sum(middle) / 2
    rail_middle = sum(p2_rail) / 2

    # CHANNELS
    # ties reach a strap through the row on Metal2 and land on it with a Via1
    for net, x in SENSE_TIES.items():
        kit.via12(cell, x, strap_middle)
        lower.append((net, x, strap_middle))
    for net, x in SCHMITT_TIES.items():
        y = strap_middle if net == "vss" else rail_middle
        kit.via12(cell, x, y)
        upper.append((net, x, y))
    reach_a = {net: [x] for net, x in LINKS.items() if net in track_a}
    reach_b = {net: [x] for net, x in LINKS.items()}
    reach_a["x"] = [0.0]
    reach_a["rst"] = [width]
    for net, (x, _) in EXITS.items():
        (reach_a if net in ("sleep", "flagb") else reach_b).setdefault(net, []).append(x)
    spans_a = kit.channel(cell, lower, track_a, reach_a)
    spans_b = kit.channel(cell, upper, track_b, reach_b)

    # LINKS
    for net in ("tail", "sense", "flag"):
        kit.link(cell, LINKS[net], track_a[net], track_b[net])
    vbn_top = p2_edge + 1.0
    kit.link(cell, LINKS["vbn"], track_a["vbn"], vbn_top, both=False)
    kit.via34(cell, LINKS["vbn"], track_b["vbn"])

    # EXITS
    # sleep, flag and flagb leave on Metal2 at the left edge, above the rows beside the flag
    for net, (x, y) in EXITS.items():
        track = track_a[net] if net in ("sleep", "flagb") else track_b[net]
        kit.link(cell, x, track, y)
        kit.via23(cell, x, y)
        kit.rect(cell, kit.METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        block.pin(net, kit.METAL2, 0.0, y - 0.15, x + kit.PAD2 / 2, y + 0.15)

    # STRAPS, TAPS AND WELLS
    kit.rect(cell, kit.METAL1, 0.0, P1_RAIL[0], width, P1_RAIL[1])
    kit.rect(cell, kit.METAL1, 0.0, middle[0], width, middle[1])
    kit.rect(cell, kit.METAL1, 0.0, p2_rail[0], width, p2_rail[1])
    taps = [0.7 + TAP_PITCH * index for index in range(int((width - 1.7) / TAP_PITCH) + 1)]
    for x in taps:
        kit.ntap(cell, x, P1_RAIL[0] + 0.1)
        kit.ntap(cell, x, p2_rail[0] + 0.1)
        kit.ptap(cell, x, middle[0] + 0.21)
    kit.rect(cell, kit.NWELL, 0.0, 0.0, width, P1_EDGE + 0.75)  # ntap 0.65 inside, NW.e1
    kit.rect(cell, kit.NWELL, 0.0, p2_edge - 0.75, width, height)
    kit.rect(cell, kit.THICKGATEOX, 0.0, 0.0, width, height)

    # PINS
    half = 0.15
    block.pin("x", kit.METAL3, 0.0, track_a["x"] - half, 0.4, track_a["x"] + half)
    block.pin("rst", kit.METAL3, width - 0.4, track_a["rst"] - half, width, track_a["rst"] + half)
    block.pin("vbn", kit.METAL4, LINKS["vbn"] - half, vbn_top - 0.6, LINKS["vbn"] + half, vbn_top + half)
    block.pin("vdda", kit.METAL1, 0.0, p2_rail[0], width, p2_rail[1])
    block.pins["vdda"].append((kit.METAL1, (0.0, P1_RAIL[0], width, P1_RAIL[1])))
    block.pin("vss", kit.METAL1, 0.0, middle[0], width, middle[1])
    block.label_ports()
    kit.label(cell, "chg", kit.METAL3, sum(spans_a["chg"]) / 2, track_a["chg"])
    block.size = (width, height)
    return block


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "peak_flag.gds")
    print(f"peak_flag {block.size[0]:.2f} x {block.size[1]:.2f} um")
