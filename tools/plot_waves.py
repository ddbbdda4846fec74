#!/usr/bin/env python3
"""Plot IN, hold, OUT, READY, pf and PEAK from a function run (ngspice wrdata file)."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import inl  # noqa: E402

ANALOG = [("v(in)", "IN"), ("v(xdut.xanalog.hold)", "hold"), ("v(out)", "OUT")]
LOGIC = [("v(ready)", "READY"), ("v(xdut.pf)", "pf"), ("v(peak)", "PEAK")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("png")
    args = parser.parse_args()
    waves = inl.read_waves(args.waves, [name for name, _ in ANALOG + LOGIC])
    micro = [t * 1e6 for t in waves["time"]]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5),
                                         gridspec_kw={"height_ratios": [3, 1.5]})
    for name, label in ANALOG:
        top.plot(micro, waves[name], label=label, linewidth=1)
    top.set_ylabel("V")
    top.legend(loc="upper left")
    top.grid(True, alpha=0.3)
    for offset, (name, label) in enumerate(LOGIC):
        bottom.plot(micro, [v + 1.5 * offset for v in waves[name]], linewidth=1, label=label)
    bottom.set_yticks([0.6 + 1.5 * k for k in range(len(LOGIC))], [label for _, label in LOGIC])
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
