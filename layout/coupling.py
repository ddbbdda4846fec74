import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "build" / "extracted" / "core.spice", ROOT / "build" / "extracted" / "analog.spice"]
LIMIT_FF = 0.5

# Nets each cell must carry. In analog the strap makes fb and hold one net, named hold.
NETS = {"core": ("in", "hold", "fb"), "analog": ("in", "hold")}
PAIRS = ({"in", "hold"}, {"in", "fb"})

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(a|f|p|n|u|m)?", re.IGNORECASE)


class CouplingError(Exception):
    pass


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1) + (match.group(2) or "")) * SCALE[(match.group(3) or "").lower()]


def logical_lines(path):
    """Lines with continuations joined, as (line number, text), comments and blanks left out."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CouplingError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        lines.append((number, text))
    return lines


def measure(path):
    """The cell's name and its capacitance from in to hold and fb, in fF."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such file")
    lines = logical_lines(path)

    # SUBCIRCUIT
    headers = [text.split() for _, text in lines if text.lower().startswith(".subckt")]
    if len(headers) != 1 or len(headers[0]) < 2:
        raise CouplingError(f"{path}: expected one .subckt line, found {len(headers)}")
    cell = headers[0][1].lower()
    if cell not in NETS:
        raise CouplingError(f"{path}: cell {cell} is neither of {', '.join(NETS)}")
    nets = {name.lower() for name in headers[0][2:]}

    # CAPACITORS
    total = 0.0
    capacitors = 0
    for number, text in lines:
        fields = text.split()
        nets.update(field.lower() for field in fields[1:] if "=" not in field)
        if text[0] not in "cC":
            continue
        try:
            if len(fields) != 4:
                raise ValueError(text)
            value = farads(fields[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: capacitor line not understood: {text}") from None
        capacitors += 1
        if {fields[1].lower(), fields[2].lower()} in PAIRS:
            total += value
    if capacitors == 0:
        raise CouplingError(f"{path}: no capacitors, so no wiring was extracted")
    missing = [net for net in NETS[cell] if net not in nets]
    if missing:
        raise CouplingError(f"{path}: no net {', '.join(missing)}")
    return cell, total * 1e15


def main(arguments):
    paths = arguments or NETLISTS
    try:
        results = [measure(path) for path in paths]
    except (CouplingError, OSError, UnicodeDecodeError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    over = False
    for cell, femtofarads in results:
        print(f"coupling.{cell}_in_ff = {femtofarads:.4f}")
        if femtofarads > LIMIT_FF:
            print(f"violation {cell}: {femtofarads:.4f} fF from in to hold and fb, more than {LIMIT_FF:g} fF")
            over = True
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
