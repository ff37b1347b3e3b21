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
INDEX10_DIP = (0.15, 0.21)
CARRIER     = 1 / 13.56e6 # D's ripple averages out over whole carrier periods
KICK_GUARD  = 20e-9       # RET starts to lift D this long before RETX crosses
KICK_SETTLE = 2           # carrier periods for ENVF, lifted with D, to drain back

ReleaseError = DataError


def columns():
    names = ["time", "rail"]
    for level in LEVELS:
        names += [f"{kind}_{level}" for kind in ("drive", "cmp", "fmi", "deep", "ret", "lag_low", "lag_high")]
    return names + ["d_weak"]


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
    quiet, index10 = [], []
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
                quiet.append(window)
            if INDEX10_DIP[0] <= depth <= INDEX10_DIP[1]:
                index10.append((pause, window))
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
    return pauses, steady, shallow_events, quiet, index10, falls, rises, deep_count


def carrier_mean(time, signal):
    count = max(1, int(round(CARRIER / (time[1] - time[0]))))
    return np.convolve(signal, np.ones(count) / count, mode="same")


# The whole kick is taken off, although R1 has drained part of it by the time D
# peaks, so the rise is a lower bound of the natural one. D is read in carrier
# period means, since the kick first lifts ENVF too and the sink drains it back
# within about 100 ns.
def kick_free_rise(path, time, d, ret, pause, window, threshold, log):
    edge = first_in(asserted(time, ret, threshold, pause.end - EDGE), pause.end - EDGE, window[1])
    if edge is None:
        raise ReleaseError(f"{path}: RET never set after the weak 18% dip")

    # carrier periods about the edge
    last = edge - KICK_GUARD
    after_start = edge + KICK_SETTLE * CARRIER
    periods = [(time >= start) & (time < start + CARRIER)
               for start in (last - 2 * CARRIER, last - CARRIER, after_start)]
    rising = (time >= pause.end - EDGE) & (time < last)
    settled = (time >= after_start) & (time <= window[1])
    if min(int(period.sum()) for period in periods) < 2 or not rising.any():
        raise ReleaseError(f"{path}: too few samples about RET's edge at {edge * 1e6:.3f} us")

    levels = [float(np.mean(d[period])) for period in periods]
    centres = [float(np.mean(time[period])) for period in periods]
    slope = (levels[1] - levels[0]) / (centres[1] - centres[0])
    kick = levels[2] - (levels[1] + slope * (centres[2] - centres[1]))
    if kick <= 0:
        raise ReleaseError(f"{path}: D moved {kick * 1e3:.1f} mV at RET's edge at {edge * 1e6:.3f} us, "
                           "not up")
    mean = carrier_mean(time, d)
    peak = max(float(mean[settled].max()) - kick, float(mean[rising].max()))
    print(f"release: weak 18% dip: RET at {edge * 1e6:.3f} us kicks D by {kick * 1e3:.1f} mV", file=log)
    return peak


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
    window = (time >= STEADY[0]) & (time <= STEADY[1])
    d = data["d_weak"]
    rest = float(np.mean(d[window]))
    figures = {}
    falls, rises, margins, excursions, ahead_total, deep_total, steady_total, shallow_total = [], [], [], [], 0, 0, 0, 0
    for level in LEVELS:
        pauses, steady, shallow, quiet, index10, level_falls, level_rises, deep_count = level_figures(
            path, data, level, threshold, log)
        for start, stop in quiet:
            span = (time >= start) & (time <= stop)
            margins.append((float(data[f"lag_low_{level}"][span].min()),
                            float(data[f"lag_high_{level}"][span].min())))
            if level == "weak":
                excursions.append((rest - float(d[span].min()), float(d[span].max()) - rest))
        if level == "weak":
            if len(index10) != 1:
                raise ReleaseError(f"{path}: {len(index10)} dips of {INDEX10_DIP[0]} to {INDEX10_DIP[1]} "
                                   "of the drive at the weak level, not one")
            rise_18 = kick_free_rise(path, time, d, data["ret_weak"], *index10[0], threshold, log) - rest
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

    if not excursions:
        raise ReleaseError(f"{path}: no dip of at most {QUIET_DIP} of the drive at the weak level")

    # D against VL and VH: at rest, and the closest approach in the shallow dips
    lag_low, lag_high = data["lag_low_weak"][window], data["lag_high_weak"][window]
    figures["v_deep_mv"] = float(np.mean(lag_low)) * 1e3
    figures["v_ret_mv"] = float(np.mean(lag_high)) * 1e3
    figures["ripple_mv"] = float(np.ptp(lag_low)) * 1e3
    figures["quiet_deep_margin_mv"] = min(low for low, _ in margins) * 1e3
    figures["quiet_ret_margin_mv"] = min(high for _, high in margins) * 1e3

    # D against its rest mean, instantaneous, so that the ripple counts
    figures["quiet_deep_fall_mv"] = max(fall for fall, _ in excursions) * 1e3
    figures["quiet_ret_rise_mv"] = max(rise for _, rise in excursions) * 1e3
    figures["rise18_mv"] = rise_18 * 1e3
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
