#!/usr/bin/env python3
"""Plot IN, hold, OUT and READY from a function or wake run (ngspice wrdata file)."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = ["IN", "hold", "OUT", "READY"]


def read_wrdata(path, count):
    """Columns come in (time, value) pairs, one pair for each saved vector."""
    times, values = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise ValueError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            numbers = [float(field) for field in fields]
            times.append(numbers[0])
            for index in range(count):
                values[index].append(numbers[2 * index + 1])
    if not times:
        raise ValueError(f"{path}: no samples")
    return times, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("png")
    args = parser.parse_args()
    times, values = read_wrdata(args.waves, len(LABELS))
    micro = [t * 1e6 for t in times]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    for label, trace in zip(LABELS[:3], values[:3]):
        top.plot(micro, trace, label=label, linewidth=1)
    top.set_ylabel("V")
    top.legend(loc="upper left")
    top.grid(True, alpha=0.3)
    bottom.plot(micro, values[3], color="black", linewidth=1)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
