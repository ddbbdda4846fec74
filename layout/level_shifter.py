import gdstk

import kit

# PLACEMENT
# Nmos row below the routing channel, pmos row above it, terminals facing the channel.
NMOS_BASE = 2.0  # Activ bottom of the nmos row
TRACK_FIRST = 4.1
TRACK_PITCH = 0.6
# por has an empty track either side, to keep its divider against xc_por high while vddl is absent
TRACKS = ["in", "inb", "out", "outb", None, "por", None, "vddl", "q", "qb", "chain1", "chain2"]
LV_X = 1.5
HV_X = 6.1  # leaves 1.8 um of substrate between the vddl and vdda wells
SLOT_GAP = 1.0
VIA = 0.19
PAD = 0.29  # Via1 and Via2 landing, 0.05 all round
PAD1 = 0.31  # Metal1 under Via1, square for the 0.09 um2 minimum area
SUPPLIES = {"vss", "vdda", "vddl"}


NMOS_ROW = [
    ("xmi_n", "nmos", 0.5, 0.13, "inb", "in", "vss"),
    ("xmn_set", "nmosHV", 1.0, 0.5, "qb", "in", "vss"),
    ("xmn_clear", "nmosHV", 1.0, 0.5, "q", "inb", "vss"),
    ("xmn_force", "nmosHV", 1.0, 0.5, "qb", "por", "vss"),
    ("xmn_sense", "nmosHV", 0.3, 2.0, "por", "vddl", "vss"),
    ("xmo_n", "nmosHV", 1.0, 0.5, "out", "qb", "vss"),
    ("xmob_n", "nmosHV", 1.0, 0.5, "outb", "q", "vss"),
]


PMOS_ROW = [
    ("xmi_p", "pmos", 1.0, 0.13, "inb", "in", "vddl"),
    ("xmp_qb", "pmosHV", 0.3, 4.0, "qb", "q", "vdda"),
    ("xmp_q", "pmosHV", 0.3, 4.0, "q", "qb", "vdda"),
    ("xmo_p", "pmosHV", 2.0, 0.5, "out", "qb", "vdda"),
    ("xmob_p", "pmosHV", 2.0, 0.5, "outb", "q", "vdda"),
    ("xmp_chain1", "pmosHV", 0.3, 8.0, "chain1", "chain1", "vdda"),
    ("xmp_chain2", "pmosHV", 0.3, 8.0, "chain2", "chain2", "chain1"),
    ("xmp_gate", "pmosHV", 0.3, 8.0, "por", "vddl", "chain2"),
]


def box(shape):
    (x0, y0), (x1, y1) = shape
    return x0, y0, x1, y1


def via1(cell, x, y):
    kit.rect(cell, kit.VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    kit.rect(cell, kit.METAL1, x - PAD1 / 2, y - PAD1 / 2, x + PAD1 / 2, y + PAD1 / 2)
    kit.rect(cell, kit.METAL2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(cell, x, y):
    kit.rect(cell, kit.VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    kit.rect(cell, kit.METAL2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    kit.rect(cell, kit.METAL3, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def ntap(cell, x, y):
    # Drawn here rather than as ntap1, whose nBuLay would need 2.2 um to the other well.
    kit.rect(cell, kit.ACTIV, x, y, x + 1.0, y + 1.0)
    for row in range(3):
        for column in range(3):
            cx, cy = x + 0.08 + 0.34 * column, y + 0.08 + 0.34 * row
            kit.rect(cell, kit.CONT, cx, cy, cx + 0.16, cy + 0.16)
    kit.rect(cell, kit.METAL1, x + 0.03, y + 0.03, x + 0.97, y + 0.97)


def place(cell, kind, width, length, x, y, facing_up):
    """Place one MOS PCell and return its strip, gate and Activ boxes in block coordinates."""
    device = kit.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=1)
    cell.add(gdstk.Reference(device, (x, y), x_reflection=not facing_up))
    sign = 1 if facing_up else -1

    def moved(shape):
        x0, y0, x1, y1 = box(shape)
        y0, y1 = sorted((y + sign * y0, y + sign * y1))
        return x + x0, y0, x + x1, y1

    strips = sorted((moved(p.bounding_box()) for p in device.polygons if (p.layer, p.datatype) == kit.METAL1),
                    key=lambda b: b[0])
    gate = moved(next(p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == kit.GATPOLY))
    activ = max((moved(p.bounding_box()) for p in device.polygons if (p.layer, p.datatype) == kit.ACTIV),
                key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return {"source": strips[0], "drain": strips[-1], "gate": gate, "activ": activ}


def draw_row(cell, row, x_start, facing_up, rails, hv_x=HV_X):
    """Place a row and draw its gate contacts and supply straps; return the channel stubs."""
    stubs = []
    x = x_start
    for name, kind, width, length, drain, gate, source in row:
        shapes = place(cell, kind, width, length, x, NMOS_BASE if facing_up else rails["pmos_top"], facing_up)
        activ = shapes["activ"]
        edge = activ[3] if facing_up else activ[1]  # Activ edge facing the channel
        sign = 1 if facing_up else -1

        # gate contact beyond the channel-side end of the gate
        gate_x = (shapes["gate"][0] + shapes["gate"][2]) / 2
        gate_y = edge + sign * 0.35
        kit.rect(cell, kit.GATPOLY, gate_x - 0.15, edge + sign * 0.1, gate_x + 0.15, edge + sign * 0.5)
        kit.rect(cell, kit.CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        drain_x = (shapes["drain"][0] + shapes["drain"][2]) / 2
        source_x = (shapes["source"][0] + shapes["source"][2]) / 2
        if length >= 1.5:
            gate_column = gate_x
            kit.rect(cell, kit.METAL1, gate_x - PAD1 / 2, gate_y - PAD1 / 2, gate_x + PAD1 / 2, gate_y + PAD1 / 2)
        else:
            # short gates leave no room between the strips, so the contact is led out past the drain
            gate_column = drain_x + 0.55
            kit.rect(cell, kit.METAL1, gate_x - PAD1 / 2, gate_y - PAD1 / 2, gate_column + PAD1 / 2, gate_y + PAD1 / 2)
        via1(cell, gate_column, gate_y)
        stubs.append((gate, gate_column, gate_y, facing_up))

        # drain and source
        terminal_y = edge - sign * PAD1 / 2
        for net, column, strip in ((drain, drain_x, shapes["drain"]), (source, source_x, shapes["source"])):
            if net in SUPPLIES:
                rail_edge = rails[net]
                kit.rect(cell, kit.METAL1, column - 0.1, rail_edge, column + 0.1, strip[1] if facing_up else strip[3])
            else:
                via1(cell, column, terminal_y)
                stubs.append((net, column, terminal_y, facing_up))

        x = activ[2] + SLOT_GAP + (0.55 if length < 1.5 else 0)
        if kind in ("nmos", "pmos"):
            x = hv_x
    return stubs, x


def draw():
    name = "level_shifter"
    cell = gdstk.Cell(name)
    block = kit.Block(cell)

    track_y = {net: TRACK_FIRST + TRACK_PITCH * index for index, net in enumerate(TRACKS) if net}
    pmos_top = track_y[TRACKS[-1]] + 3.3
    rail_bottom, rail_top = pmos_top + 0.85, pmos_top + 2.31
    rails = {"vss": 0.8, "vdda": rail_bottom, "vddl": rail_bottom, "pmos_top": pmos_top}

    # DEVICES
    lower, lower_end = draw_row(cell, NMOS_ROW, LV_X, True, rails)
    # the pmos row is slid along until no two of its stubs meet a lower stub of another net
    for step in range(40):
        trial = draw_row(gdstk.Cell("trial"), PMOS_ROW, LV_X, False, rails, HV_X + 0.05 * step)[0]
        if not collisions(lower, trial, track_y):
            break
    else:
        raise kit.LayoutError("no collision-free offset for the pmos row")
    upper, upper_end = draw_row(cell, PMOS_ROW, LV_X, False, rails, HV_X + 0.05 * step)

    # MIM CAPACITOR
    # Below the channel right of the nmos row. Top plate (TopMetal1) on vdda, bottom plate (Metal5) on por.
    cap_x, cap_y = lower_end + 2.5, 1.4
    cell.add(gdstk.Reference(kit.pcell("cmim", w="4u", l="4u"), (cap_x, cap_y)))
    tab_x = cap_x - 1.4
    kit.rect(cell, kit.METAL5, tab_x - 0.35, cap_y - 0.6, cap_x, cap_y + 0.6)
    cell.add(gdstk.Reference(kit.pcell("via_stack", b_layer="Metal2", t_layer="Metal5"), (tab_x, cap_y)))
    lower.append(("por", tab_x, cap_y, True))
    top_x = cap_x + 2.0
    rail_middle = (rail_bottom + rail_top) / 2
    stack_y = rail_bottom + 0.62  # keeps the 1.64 um TopMetal1 landing inside the block
    cell.add(gdstk.Reference(kit.pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1"), (top_x, stack_y)))
    kit.rect(cell, kit.TOPMETAL1, top_x - 0.82, cap_y + 2.0, top_x + 0.82, stack_y)

    # vddl reaches the channel through its own column left of the inverter
    upper.append(("vddl", 0.6, rail_middle, False))
    via1(cell, 0.6, rail_middle)

    width = max(upper_end, cap_x + 4.6) + 1.0
    height = rail_top

    # CHANNEL
    clashes = collisions(lower, upper, track_y)
    if clashes:
        raise kit.LayoutError(f"stubs collide: {clashes}")
    spans = {}
    for net, column, y, _ in lower + upper:
        kit.rect(cell, kit.METAL2, column - PAD / 2, min(y, track_y[net]), column + PAD / 2, max(y, track_y[net]))
        via2(cell, column, track_y[net])
        low, high = spans.get(net, (column, column))
        spans[net] = (min(low, column), max(high, column))
    spans["in"] = (0.0, spans["in"][1])
    spans["out"] = (spans["out"][0], width)
    spans["outb"] = (spans["outb"][0], width)
    for net, (low, high) in spans.items():
        y = track_y[net]
        kit.rect(cell, kit.METAL3, low - PAD / 2 if low > 0 else 0.0, y - 0.15,
                 high + PAD / 2 if high < width else width, y + 0.15)

    # WELLS AND TIES
    for x in [0.4 + 4.0 * step for step in range(int((width - 1.2) / 4.0) + 1)]:
        cell.add(gdstk.Reference(kit.pcell("ptap1", w="0.78u", l="0.78u"), (x, 0.03)))
    well_bottom = pmos_top - 2.0 - 0.75
    kit.rect(cell, kit.NWELL, 0.7, well_bottom, 3.11, pmos_top + 2.31)
    ntap(cell, LV_X, pmos_top + 1.0)
    kit.rect(cell, kit.NWELL, HV_X - 0.9, well_bottom, upper_end - SLOT_GAP + 0.9, pmos_top + 2.31)
    x = HV_X
    while x + 1.0 < upper_end - SLOT_GAP:
        ntap(cell, x, pmos_top + 1.0)
        x += 5.0
    kit.rect(cell, kit.THICKGATEOX, HV_X - 0.9, NMOS_BASE - 0.6, upper_end - SLOT_GAP + 0.9, pmos_top + 0.7)

    # PINS
    block.pin("vss", kit.METAL1, 0.0, 0.0, width, 0.8)
    block.pin("vddl", kit.METAL1, 0.0, rail_bottom, 3.6, rail_top)
    block.pin("vdda", kit.METAL1, 4.4, rail_bottom, width, rail_top)
    block.pin("in", kit.METAL3, 0.0, track_y["in"] - 0.15, 0.6, track_y["in"] + 0.15)
    block.pin("out", kit.METAL3, width - 0.6, track_y["out"] - 0.15, width, track_y["out"] + 0.15)
    block.pin("outb", kit.METAL3, width - 0.6, track_y["outb"] - 0.15, width, track_y["outb"] + 0.15)
    for net, pins in block.pins.items():
        layer, (x0, y0, x1, y1) = pins[0]
        kit.label(cell, net, layer, (x0 + x1) / 2, (y0 + y1) / 2)
    for net in ("q", "qb", "por"):
        low, high = spans[net]
        kit.label(cell, net, kit.METAL3, (low + high) / 2, track_y[net])
    block.size = (width, height)
    (x0, y0), (x1, y1) = cell.bounding_box()
    if max(abs(x0), abs(y0), abs(x1 - width), abs(y1 - height)) > 1e-6:
        raise kit.LayoutError(f"{name} spans {cell.bounding_box()}, not its own {width} x {height} um")
    return block


def collisions(lower, upper, track_y):
    """Stubs from the two rows may share a column only where they carry the same net."""
    return [(net_low, net_up, round(x_low, 2))
            for net_low, x_low, _, _ in lower for net_up, x_up, _, _ in upper
            if net_low != net_up and abs(x_low - x_up) < PAD + 0.21 and track_y[net_low] + 0.5 > track_y[net_up]]


if __name__ == "__main__":
    block = draw()
    kit.write(block.cell, kit.ROOT / "build" / "gds" / "level_shifter.gds")
    print(f"level_shifter {block.size[0]:.2f} x {block.size[1]:.2f} um")
