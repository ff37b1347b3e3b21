# ==============================================================================
# release.py  DEEP and RET timing of the release bench
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from nutask.frame import _supply, fmi_edges, find_pauses, format_figures
from nutask.wrdata import DataError, check_samples, data_path, read_columns

FILE_NAME   = "release.txt"
LEVELS      = ("weak", "strong")
SETTLE      = 30e-6       # field-on transient, not judged
STEADY      = (40e-6, 55e-6)
REGION      = 0.005       # drive dip that bounds a pause, so that 25 mV dips count
QUIET_DIP   = 0.051       # up to 100 mV at the weak level: neither detector may act
DEEP_DIP    = 0.3         # a pause of at least this drive depth must be taken by the path
EDGE        = 0.5e-6      # drive edge, centred on each half-depth point
RETURN_SPAN = 5e-6        # RET is looked for this long after a deep pause ends
AHEAD       = 50e-9       # FMI rose ahead of the comparator if CMP is still low this long after

ReleaseError = DataError


def columns():
    names = ["time", "rail"]
    for level in LEVELS:
        names += [f"{kind}_{level}" for kind in ("drive", "cmp", "fmi", "deep", "ret", "lag_low", "lag_high")]
    return names


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def asserted(time, signal, threshold, after):
    # DEEP and RET are active low; an assertion is a falling crossing
    times, falling, _, _ = fmi_edges(time, signal, threshold)
    return times[falling & (times > after)]


def first_in(times, start, stop):
    inside = times[(times >= start) & (times <= stop)]
    return float(inside[0]) if inside.size else None


def level_figures(path, data, level, threshold, log):
    time = data["time"]
    drive = data[f"drive_{level}"]
    pauses = find_pauses(time, drive, SETTLE, REGION)
    if not pauses:
        raise ReleaseError(f"{path}: no pause in drive_{level}")
    full = float(np.median(drive[time > SETTLE]))

    deep = asserted(time, data[f"deep_{level}"], threshold, SETTLE)
    ret = asserted(time, data[f"ret_{level}"], threshold, SETTLE)
    steady = int(((deep >= STEADY[0]) & (deep <= STEADY[1])).sum()
                 + ((ret >= STEADY[0]) & (ret <= STEADY[1])).sum())

    shallow_events = 0
    margins = []
    falls, rises, deep_count = [], [], 0
    for number, pause in enumerate(pauses, 1):
        inside = (time >= pause.flat_start) & (time <= pause.flat_end)
        depth = (full - float(drive[inside].min())) / full
        following = pauses[number].outer_start if number < len(pauses) else time[-1]
        window = (pause.outer_start, min(pause.end + RETURN_SPAN, following))
        if depth < DEEP_DIP:
            events = int(((deep >= window[0]) & (deep <= window[1])).sum()
                         + ((ret >= window[0]) & (ret <= window[1])).sum())
            judged = depth <= QUIET_DIP
            if judged:
                shallow_events += events
                span = (time >= window[0]) & (time <= window[1])
                margins.append((float(data[f"lag_low_{level}"][span].min()),
                                float(data[f"lag_high_{level}"][span].min())))
            print(f"release: {level} pause {number}, depth {depth:.4f}: {events} DEEP or RET events"
                  f"{'' if judged else ' (may act)'}", file=log)
            continue
        deep_count += 1
        fall = first_in(deep, pause.outer_start, pause.end)
        rise = first_in(ret, pause.end - EDGE, window[1])
        if fall is None:
            raise ReleaseError(f"{path}: DEEP never set in {level} pause {number} (depth {depth:.4f})")
        if rise is None:
            raise ReleaseError(f"{path}: RET never set after {level} pause {number} (depth {depth:.4f})")
        falls.append(fall - pause.start)
        rises.append(rise - pause.end)
        print(f"release: {level} pause {number}, depth {depth:.4f}: DEEP {falls[-1] * 1e6:+.3f} us after the "
              f"falling half-depth point, RET {rises[-1] * 1e6:+.3f} us after the rising one", file=log)
    return pauses, steady, shallow_events, margins, falls, rises, deep_count


def fmi_figures(data, level, threshold):
    time = data["time"]
    times, falling, _, _ = fmi_edges(time, data[f"fmi_{level}"], threshold)
    late = times > SETTLE
    lows = int((falling & late).sum())
    rises = times[~falling & late]
    cmp = np.interp(rises + AHEAD, time, data[f"cmp_{level}"])
    ahead = int((cmp < threshold).sum())
    return lows, ahead


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(path, data, vdd, log=None):
    time = data["time"]
    check_samples(path, time, 0.0, STEADY[1])
    threshold = vdd / 2
    figures = {}
    falls, rises, margins, ahead_total, deep_total, steady_total, shallow_total = [], [], [], 0, 0, 0, 0
    for level in LEVELS:
        pauses, steady, shallow, level_margins, level_falls, level_rises, deep_count = level_figures(
            path, data, level, threshold, log)
        margins += level_margins
        lows, ahead = fmi_figures(data, level, threshold)
        figures[f"pauses_{level}"] = len(pauses)
        figures[f"lows_{level}"] = lows
        falls += level_falls
        rises += level_rises
        ahead_total += ahead
        deep_total += deep_count
        steady_total += steady
        shallow_total += shallow
    if not falls:
        raise ReleaseError(f"{path}: no pause of depth {DEEP_DIP} or more")

    if not margins:
        raise ReleaseError(f"{path}: no dip of at most {QUIET_DIP} of the drive")

    # D against VL and VH: at rest, and the closest approach in the shallow dips
    window = (time >= STEADY[0]) & (time <= STEADY[1])
    lag_low, lag_high = data["lag_low_weak"][window], data["lag_high_weak"][window]
    figures["v_deep_mv"] = float(np.mean(lag_low)) * 1e3
    figures["v_ret_mv"] = float(np.mean(lag_high)) * 1e3
    figures["ripple_mv"] = float(np.ptp(lag_low)) * 1e3
    figures["quiet_deep_margin_mv"] = min(low for low, _ in margins) * 1e3
    figures["quiet_ret_margin_mv"] = min(high for _, high in margins) * 1e3
    figures["steady_events"] = steady_total
    figures["shallow_events"] = shallow_total
    figures["deep_pauses"] = deep_total
    figures["ret_releases"] = ahead_total
    figures["deep_fall_min_us"] = min(falls) * 1e6
    figures["deep_fall_max_us"] = max(falls) * 1e6
    figures["ret_rise_min_us"] = min(rises) * 1e6
    figures["ret_rise_max_us"] = max(rises) * 1e6
    figures["ret_after_edge_us"] = (min(rises) + EDGE / 2) * 1e6
    figures["rest_ua"] = float(np.mean(data["rail"][window])) / len(LEVELS) * 1e6
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nutask.release",
                                     description="DEEP and RET timing of the release bench.")
    parser.add_argument("--file", help=f"data file (default $SIGNOFF_DIR/{FILE_NAME})")
    parser.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    try:
        path = data_path(options.file, FILE_NAME)
        if options.vdd is not None:
            vdd = _supply(options.vdd, "--vdd")
        elif os.environ.get("SIGNOFF_VDD"):
            vdd = _supply(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        else:
            raise ReleaseError("no supply: give --vdd or set SIGNOFF_VDD")
        figures = measure(path, read_columns(path, columns()), vdd, log=sys.stderr)
    except ReleaseError as error:
        print(f"release: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
