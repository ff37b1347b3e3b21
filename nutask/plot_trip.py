# ==============================================================================
# plot_trip.py  falling trip over corners and mismatch samples
# ==============================================================================
"""Draw doc/trip_spread.png from the values.csv that a signoff run leaves."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

LIMITS = (5.0, 30.0)       # the specification's falling trip, mV


class ValuesError(Exception):
    pass


def read_trips(path):
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except FileNotFoundError:
        raise ValuesError(f"{path}: no such file") from None
    nominal = {}
    samples = defaultdict(list)
    for row in rows:
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise ValuesError(f"{path}: unreadable row {row}") from None
        if row["row"] == "trip":
            nominal[row["where"]] = value
        elif row["row"] == "trip_mismatch":
            corner = row["where"].split(" sample ")[0]
            samples[corner].append(value)
    if not nominal or not samples:
        raise ValuesError(f"{path}: no trip or trip_mismatch rows (run the trip bench with its samples)")
    return nominal, samples


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--run", default="signoff run signoff/nutask.toml", help="run named in the title")
    args = parser.parse_args(argv)
    try:
        nominal, samples = read_trips(args.values)
    except ValuesError as error:
        print(f"plot_trip: error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted(samples, key=lambda name: ["tt", "ss", "ff"].index(name[:2]) if name[:2] in ("tt", "ss", "ff") else 9)
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=90)
    for index, corner in enumerate(corners):
        values = samples[corner]
        axes.plot([index] * len(values), values, "o", color="tab:blue", alpha=0.45, markersize=4,
                  label="mismatch samples" if index == 0 else None)
        if corner in nominal:
            axes.plot([index], [nominal[corner]], "D", color="black", markersize=6,
                      label="no mismatch" if index == 0 else None)
    for limit in LIMITS:
        axes.axhline(limit, color="tab:red", linewidth=1)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylim(0, 32)
    axes.set_ylabel("falling trip at INP - INN (mV)")
    axes.set_title(f"Falling trip, {sum(map(len, samples.values()))} samples ({args.run})", fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
