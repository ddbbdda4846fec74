import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import kit

# LU.B
LU_B_UM = 20.0
CIRCLE_POINTS = 256  # inscribed, so the reach is never overstated by more than 2 nm at 20 um


# WIDE-METAL SPACING
@dataclass(frozen=True)
class SpacingRule:
    name: str
    figure: str
    layers: tuple
    width_um: float  # a line strictly wider than this
    run_um: float  # over a parallel run strictly longer than this
    space_um: float


MIDDLE_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
SPACING_RULES = [
    SpacingRule("M1.e", "m1_e_margin_um", ("Metal1",), 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "m1_f_margin_um", ("Metal1",), 10.0, 10.0, 0.6),
    SpacingRule("Mn.e", "mn_e_margin_um", MIDDLE_METALS, 0.39, 1.0, 0.24),
    SpacingRule("Mn.f", "mn_f_margin_um", MIDDLE_METALS, 10.0, 10.0, 0.6),
    SpacingRule("TM2.bR", "tm2_br_margin_um", ("TopMetal2",), 5.0, 50.0, 5.0),
]
PROBE_UM = 1.0  # spaces up to this much above the rule still count towards the margin


class RuleError(Exception):
    pass


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(top_name):
        raise RuleError(f"{path}: no top cell {top_name}")
    top = layout.cell(top_name)
    if top.bbox().empty():
        raise RuleError(f"{path}: {top_name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check_latchup(layout, top, result):
    dbu = layout.dbu
    activ, nwell = region(layout, top, kit.ACTIV), region(layout, top, kit.NWELL)
    nsd, psd = region(layout, top, kit.NSD), region(layout, top, kit.PSD)
    contacted = region(layout, top, kit.CONT) & region(layout, top, kit.METAL1)
    n_plus = ((activ & nsd) + (activ - psd)).merged() - nwell
    ties = ((activ & psd) - nwell).interacting(contacted)

    if n_plus.is_empty():
        result.figures["lu_b_worst_um"] = "none (no N+ Activ outside a well)"
        return
    if ties.is_empty():
        result.figures["lu_b_worst_um"] = "inf"
        result.violations.append(f"LU.b: no contacted substrate tie for the N+ Activ at {place(n_plus.bbox(), dbu)}")
        return

    # The reach needed to cover every N+ part is found by bisection on whole database units.
    def uncovered(reach):
        return n_plus - ties.minkowski_sum(circle(reach)) if reach > 0 else n_plus - ties

    extent = (n_plus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if uncovered(middle).is_empty() else (middle, high)
    worst = 0 if uncovered(0).is_empty() else high
    result.figures["lu_b_worst_um"] = round(worst * dbu, 3)
    for polygon in uncovered(round(LU_B_UM / dbu)).each():
        result.violations.append(f"LU.b: N+ Activ farther than {LU_B_UM:g} um from a substrate tie at "
                                 f"{place(polygon.bbox(), dbu)}")


def check_spacing(layout, top, rule, result):
    dbu = layout.dbu
    space = round(rule.space_um / dbu)
    margins = []
    for name in rule.layers:
        metal = region(layout, top, kit.METALS[name])
        half = round(rule.width_um / 2 / dbu) + 1  # one unit more, so a line exactly at the width is not wide
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Unshielded, because every edge of the wide part lies on an edge of the metal itself.
        pairs = metal.separation_check(wide, space + round(PROBE_UM / dbu), False, db.Metrics.Projection,
                                       None, round(rule.run_um / dbu) + 1, None, False)
        for pair in pairs.each():
            distance = round(pair.distance())
            margins.append(distance - space)
            if distance < space:
                result.violations.append(f"{rule.name}: {name} space {distance * dbu:.3f} um beside a line wider "
                                         f"than {rule.width_um:g} um at {place(pair.bbox(), dbu)}")
    result.figures[rule.figure] = round(min(margins) * dbu, 3) if margins else "none (no wide line with a neighbour)"


def measure(path, top_name):
    layout, top = load(path, top_name)
    result = Result()
    check_latchup(layout, top, result)
    for rule in SPACING_RULES:
        check_spacing(layout, top, rule, result)
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: rules.py LAYOUT.gds TOP_CELL", file=sys.stderr)
        return 2
    try:
        result = measure(*arguments)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for figure, value in result.figures.items():
        print(f"rules.{figure} = {value}")
    for violation in result.violations:
        print(f"violation {violation}")
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
