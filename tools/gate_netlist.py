#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import os
import re
import sys
import tempfile
from pathlib import Path

POWER_PINS = {"VDD": "power", "VSS": "ground"}


class NetlistError(Exception):
    pass


WIRE_FF_PER_PIN = 0.5


def read_cells(path):
    """Pin order and transistor count of every .subckt in a SPICE library."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins = [word for word in words[2:] if "=" not in word]
            name = words[1]
            if name in cells:
                raise NetlistError(f"{path}: {name} is defined twice")
            current = {"pins": pins, "transistors": 0}
            cells[name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            current["transistors"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def load_module(path, top):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not JSON ({error})") from error
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    return module


def name_nets(module, power, ground):
    names = {}
    taken = {power, ground}

    # PORTS
    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {port} has {len(bits)} bits, only scalar ports are supported")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to the constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net and need a buffer")
        if port in taken:
            raise NetlistError(f"port {port} clashes with a supply name")
        names[bit] = port
        taken.add(port)

    # NAMED NETS
    for net, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 1):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = spice_name(net if len(bits) == 1 else f"{net}_{index}")
            if candidate in taken:
                continue
            names[bit] = candidate
            taken.add(candidate)
    return names, taken


def convert(module, cells, top, ports, power, ground):
    declared = list(module["ports"])
    if sorted(declared) != sorted(ports):
        raise NetlistError(f"ports {declared} do not match the requested {ports}")

    names, taken = name_nets(module, power, ground)

    def net(bit, pin, direction, cell):
        if isinstance(bit, int):
            if bit not in names:
                candidate = f"n{bit}"
                while candidate in taken:
                    candidate += "_"
                names[bit] = candidate
                taken.add(candidate)
            return names[bit]
        if direction != "input":
            raise NetlistError(f"{cell}: output pin {pin} is tied to the constant {bit!r}")
        if bit == "0":
            return ground
        if bit == "1":
            return power
        raise NetlistError(f"{cell}: pin {pin} is undefined ({bit!r})")

    instances = []
    driven = set()
    pins_on = {}
    transistors = 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell.get("type")
        if kind not in cells:
            raise NetlistError(f"{name}: cell type {kind} is not in the library")
        library_pins = cells[kind]["pins"]
        signal_pins = [pin for pin in library_pins if pin not in POWER_PINS]
        connections = cell.get("connections", {})
        missing = [pin for pin in signal_pins if pin not in connections]
        unknown = [pin for pin in connections if pin not in signal_pins]
        if missing or unknown:
            raise NetlistError(f"{name} ({kind}): missing pins {missing}, unknown pins {unknown}")
        directions = cell.get("port_directions", {})

        nodes = []
        for pin in library_pins:
            if pin in POWER_PINS:
                nodes.append(power if POWER_PINS[pin] == "power" else ground)
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"{name} ({kind}): pin {pin} has {len(bits)} bits")
            direction = directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"{name} ({kind}): pin {pin} has no direction")
            nodes.append(net(bits[0], pin, direction, name))
            pins_on[nodes[-1]] = pins_on.get(nodes[-1], 0) + 1
            if direction == "output":
                if bits[0] in driven:
                    raise NetlistError(f"{name} ({kind}): net {names[bits[0]]} has two drivers")
                driven.add(bits[0])
        instances.append(f"x{index} {' '.join(nodes)} {kind}")
        transistors += cells[kind]["transistors"]

    # UNDRIVEN OUTPUTS
    for port, info in module["ports"].items():
        if info.get("direction") == "output" and info["bits"][0] not in driven:
            raise NetlistError(f"output {port} is driven by no cell")

    lines = [f".subckt {top} {power} {ground} {' '.join(ports)}"]
    lines += instances
    lines.append("* wire loads: about 5 um of Metal1 and Metal2 for each pin on a net, at 0.1 fF/um")
    for node in sorted(pins_on):
        if node in (power, ground):
            continue
        lines.append(f"cw_{node} {node} {ground} {WIRE_FF_PER_PIN * pins_on[node]:g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n", len(instances), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", required=True, help="Yosys write_json netlist")
    parser.add_argument("--cells", required=True, help="SPICE library of the standard cells")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="signal ports in subcircuit order")
    parser.add_argument("--power", default="vddl")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.cells)
        module = load_module(args.json, args.top)
        text, count, transistors = convert(module, cells, args.top, args.ports.split(),
                                           args.power, args.ground)
    except (NetlistError, OSError) as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1

    # Written beside the target and renamed, so a failed run never leaves a usable file.
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=out.name + ".")
    with os.fdopen(handle, "w") as stream:
        stream.write(f"* {args.top}: {count} cells, {transistors} transistors\n")
        stream.write(text)
    os.replace(temporary, out)
    print(f"{out}: {count} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
