# ==============================================================================
# limiter.py  step response figures of the limiter loop
# ==============================================================================

import argparse
import sys

import numpy as np

from nutask.wrdata import DataError, check_samples, data_path, read_columns

COLUMNS   = ("time", "antenna", "env")
FILE_NAME = "limiter_step.txt"
CARRIER   = 13.56e6
GRID      = 64         # samples a carrier period after resampling
TAIL      = 10e-6      # window before the next event that gives the settled level


# ------------------------------------------------------------------------------
# Carrier-period means
# ------------------------------------------------------------------------------

# ENV carries the rectifier's ripple at twice the carrier; the mean over each
# whole period removes it and leaves the loop's own movement.
def period_means(time, values, carrier=CARRIER):
    period = 1.0 / carrier
    count = int(np.floor((time[-1] - time[0]) / period))
    if count < 1:
        raise DataError("shorter than one carrier period")
    grid = time[0] + (np.arange(count * GRID) + 0.5) * (period / GRID)
    means = np.interp(grid, time, values).reshape(count, GRID).mean(axis=1)
    centres = time[0] + (np.arange(count) + 0.5) * period
    return centres, means


def wander(centres, means, start, stop):
    inside = (centres - 0.5 / CARRIER >= start) & (centres + 0.5 / CARRIER <= stop)
    if inside.sum() < 2:
        raise DataError(f"quiet window {start * 1e6:.1f} to {stop * 1e6:.1f} us holds no whole periods")
    return float(np.ptp(means[inside]))


def settling(centres, means, step, settled_by, band):
    # time from the step until the period means stay within band of the level
    # held in the last TAIL before the next event
    level = means[(centres >= settled_by - TAIL) & (centres < settled_by)]
    if level.size == 0:
        raise DataError(f"no periods before {settled_by * 1e6:.1f} us to give the settled level")
    after = (centres >= step) & (centres < settled_by)
    outside = np.flatnonzero(np.abs(means[after] - level.mean()) > band)
    if outside.size == 0:
        return 0.0
    last = centres[after][outside[-1]]
    return float(last + 0.5 / CARRIER - step)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(path, data, quiet, steps, end, band):
    time = data["time"]
    check_samples(path, time, min(window[0] for window in quiet), end)
    if time[1] - time[0] > 1.0 / (8 * CARRIER):
        raise DataError(f"{path}: step {(time[1] - time[0]) * 1e9:.2f} ns is too coarse for the carrier")
    centres, means = period_means(time, data["env"])
    wanders = [wander(centres, means, start, stop) for start, stop in quiet]
    figures = {"peak_v": float(np.abs(data["antenna"]).max())}
    for number, value in enumerate(wanders, 1):
        figures[f"wander{number}_mv"] = value * 1e3
    figures["wander_mv"] = max(wanders) * 1e3
    rise, fall = steps
    figures["rise_settle_us"] = settling(centres, means, rise, fall, band) * 1e6
    figures["fall_settle_us"] = settling(centres, means, fall, end, band) * 1e6
    return figures


def format_figures(figures):
    return [f"{name} = {value:.4f}" for name, value in figures.items()]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nutask.limiter",
                                     description="Step response figures of the limiter loop.")
    parser.add_argument("--file", help=f"data file (default $SIGNOFF_DIR/{FILE_NAME})")
    parser.add_argument("--quiet", type=float, nargs=2, action="append", metavar=("FROM", "TO"),
                        help="quiet window for the wander, s (give one for each step)")
    parser.add_argument("--steps", type=float, nargs=2, required=True, metavar=("UP", "DOWN"),
                        help="times of the upward and downward drive steps, s")
    parser.add_argument("--end", type=float, required=True, help="end of the run, s")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band on ENV, V")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        path = data_path(options.file, FILE_NAME)
        if not options.quiet:
            raise DataError("no quiet window: give --quiet FROM TO")
        if not options.band > 0:
            raise DataError("--band must be positive")
        up, down = options.steps
        if not up < down < options.end:
            raise DataError("the steps must fall in order before the end of the run")
        figures = measure(path, read_columns(path, COLUMNS), options.quiet, (up, down), options.end, options.band)
    except DataError as error:
        print(f"limiter: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
