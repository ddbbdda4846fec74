import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CONFIG = ROOT / "signoff/peakhold.toml"
LIMITS = ROOT / "signoff/peakhold.limits.toml"
BENCH = ROOT / "benches/offset.sp"
DEVICE = re.compile(r"^(x\S+)\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.IGNORECASE)
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)

# Default share: the bias diode against the follower's sink, the pair that DR4 budgets at 1.2 mV.
DEFAULT_KEEP = ["bias:xmd", "follower:xms1", "follower:xms2"]


def corner_settings(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise ValueError(f"no corner {name} in {LIMITS}")


def cell_files():
    cells = tomllib.loads(CONFIG.read_text())["cell"]
    files = []
    for cell in cells:
        schematic = cell["schematic"]
        files += schematic if isinstance(schematic, list) else [schematic]
    return [ROOT / f for f in files]


def quiet_netlist(files, keep):
    """Every MOS instance draws no mismatch except those named cell:instance in keep."""
    lines = []
    found = set()
    for path in files:
        subckt = None
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                subckt = words[1].lower()
            elif words and words[0].lower() == ".ends":
                subckt = None
            match = DEVICE.match(line)
            if match:
                key = f"{subckt}:{match.group(1).lower()}"
                if key in keep:
                    found.add(key)
                else:
                    line = line.split("$")[0].rstrip() + " mm_ok=0"
            lines.append(line)
    missing = set(keep) - found
    if missing:
        raise ValueError(f"instances not found: {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def deck(corner, seed, netlist_path):
    process = corner["process"]
    cap = corner.get("cap", "typ")
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    body = BENCH.read_text().splitlines()[1:]
    body = [line.replace(".include benches/", f".include {ROOT}/benches/") for line in body]
    head = [
        "* offset share run",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".option seed={seed} method=gear reltol=1e-4",
        f".temp {corner['temp']}",
    ]
    head += [f".param {name}={value}" for name, value in params.items()]
    head.append(f".include {netlist_path}")
    return "\n".join(head + body) + "\n"


def main():
    parser = argparse.ArgumentParser(description="offset sigma with mismatch on chosen devices only")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--keep", nargs="+", default=DEFAULT_KEEP, help="cell:instance, lower case")
    parser.add_argument("--out", default=str(ROOT / "build/offset_share"))
    args = parser.parse_args()

    try:
        corner = corner_settings(args.corner)
        text = quiet_netlist(cell_files(), [k.lower() for k in args.keep])
    except ValueError as exc:
        print(f"offset_share: {exc}", file=sys.stderr)
        return 1
    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    osdi = MODELS.parent / "osdi"
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {osdi / name}\n" for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"])
        + "set num_threads=1\n")

    values = []
    for seed in range(1, args.samples + 1):
        path = folder / f"seed_{seed}.sp"
        path.write_text(deck(corner, seed, netlist))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"seed_{seed}.log").write_text(log)
        match = FIGURE.search(run.stdout)
        if run.returncode != 0 or not match:
            print(f"seed {seed}: the run failed, see {folder / f'seed_{seed}.log'}", file=sys.stderr)
            return 1
        values.append(float(match.group(1)))
        print(f"seed {seed}: {values[-1]:.3f} mV")

    print(f"mismatch on {' '.join(args.keep)} at {args.corner}, {len(values)} seeds")
    print(f"offset_share_mv = {sigma(values):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
