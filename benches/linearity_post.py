import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import inl  # noqa: E402

INPUT = "v(in)"
OUT = "v(out)"
HOLD = "v(xdut.hold)"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linearity_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)

    try:
        schedule = inl.read_schedule((folder / "run.log").read_text())
        waves = inl.read_waves(folder / "linearity_waves.txt", [INPUT, OUT, HOLD])
        points = inl.captures(schedule, waves, INPUT, [OUT, HOLD])
        figures = inl.linearity_figures(points, OUT, HOLD)
    except (OSError, inl.InlError) as exc:
        print(f"linearity_post: {exc}", file=sys.stderr)
        return 1

    for amplitude, peak, held in points:
        print(f"capture {amplitude:g} mV: input peak {peak:.6f} V, out {held[OUT]:.6f} V, hold {held[HOLD]:.6f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
