# ==============================================================================
# plot.py  burst waveforms of a frame run as a PNG
# ==============================================================================
"""Plot the antenna, ENV, the comparator input and FMI of one frame run."""

import argparse
import sys
from pathlib import Path

import numpy as np


def newest_run(folder):
    runs = sorted(Path(folder).rglob("frame.txt"), key=lambda path: path.stat().st_mtime)
    if not runs:
        raise SystemExit(f"plot: no frame.txt under {folder}")
    return runs[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a frame.txt, or a folder holding frame runs")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--start", type=float, default=440e-6)
    parser.add_argument("--stop", type=float, default=740e-6)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(args.runs)
    path = path if path.is_file() else newest_run(path)
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in ("time", "antenna", "env", "input", "fmi") if name not in column]
    if missing:
        raise SystemExit(f"plot: {path} has no column {', '.join(missing)}")

    keep = (column["time"] >= args.start) & (column["time"] <= args.stop)
    time = column["time"][keep] * 1e6
    panels = [
        ("antenna", "LA - LB (V)", 1.0),
        ("env", "ENV (V)", 1.0),
        ("input", "INP - INN (mV)", 1e3),
        ("fmi", "FMI (V)", 1.0),
    ]

    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(9, 7), dpi=90)
    for axis, (name, label, scale) in zip(axes, panels):
        axis.plot(time, column[name][keep] * scale, linewidth=0.6, rasterized=True)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"{path.parent.parent.name}, {path.parent.name}")
    figure.tight_layout()

    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"plot: wrote {args.png} from {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
