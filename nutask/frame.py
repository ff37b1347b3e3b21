# ==============================================================================
# frame.py  pause, FMI and modulation figures of a frame run
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from nutask.wrdata import DataError, check_samples, data_path, read_columns

COLUMNS        = ("time", "drive", "fmi", "antenna")
FILE_NAME      = "frame.txt"
DIP_FLOOR      = 1e-6      # smallest drive dip taken as modulation
REGION_LEVEL   = 0.1       # dip fraction that bounds a pause region
FLAT_LEVEL     = 0.9       # dip fraction that marks a pause's flat part
FULL_LEVEL     = 1e-3      # drive floor, fraction of its full level, of a full pause
QUIET_SHARE    = 0.05      # antenna left in a full pause, fraction of the carrier
NOISE_SHARE    = 0.05      # half cycles below this share of the largest peak are noise
MIN_HALF_CYCLE = 4         # samples in a carrier half cycle
MIN_PEAKS      = 10        # carrier peaks needed in each amplitude window
PEAK_SHARE     = 0.5       # and this share of the half cycles there


FrameError = DataError


@dataclass
class Pause:
    start: float           # half-depth points of the drive
    end: float
    outer_start: float     # drive leaves its full level
    flat_start: float
    flat_end: float
    zero: tuple = None     # drive at zero, a full pause only

    @property
    def full(self):
        return self.zero is not None


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_frame(path):
    return read_columns(path, COLUMNS)


# ------------------------------------------------------------------------------
# Pauses from the drive
# ------------------------------------------------------------------------------

def _crossing(time, values, index, level):
    # linear between samples index and index + 1
    low, high = values[index], values[index + 1]
    fraction = 0.0 if high == low else (level - low) / (high - low)
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def find_pauses(time, drive, after, region=None):
    # region: the dip, as a share of the full drive, that bounds a pause; by
    # default a share of the largest dip, so that shallow dips among deep ones
    # are passed over
    search = time >= after
    if not search.any():
        return []
    full = float(np.median(drive[search]))
    dip = np.where(search, full - drive, 0.0)
    largest = float(dip.max())
    if largest <= DIP_FLOOR * max(abs(full), 1.0):
        return []

    # A region cut by the search start or by the end of the data is no pause.
    inside = dip > (REGION_LEVEL * largest if region is None else region * abs(full))
    change = np.diff(np.concatenate(([0], inside.astype(np.int8), [0])))
    starts = np.flatnonzero(change == 1)
    stops = np.flatnonzero(change == -1)
    first_searched = int(np.flatnonzero(search)[0])
    complete = (starts > first_searched) & (stops < inside.size)

    pauses = []
    for start, stop in zip(starts[complete], stops[complete]):
        region = dip[start:stop]
        bottom = start + int(np.argmax(region))
        half = dip[bottom] / 2
        fall = start + int(np.flatnonzero(dip[start:bottom + 1] >= half)[0])
        rise = bottom + int(np.flatnonzero(dip[bottom:stop] >= half)[-1])
        flat = start + np.flatnonzero(region >= FLAT_LEVEL * dip[bottom])
        zero = start + np.flatnonzero(drive[start:stop] <= FULL_LEVEL * abs(full))
        pauses.append(Pause(start=_crossing(time, dip, fall - 1, half),
                            end=_crossing(time, dip, rise, half),
                            outer_start=float(time[start]),
                            flat_start=float(time[flat[0]]),
                            flat_end=float(time[flat[-1]]),
                            zero=(float(time[zero[0]]), float(time[zero[-1]])) if zero.size else None))
    return pauses


# ------------------------------------------------------------------------------
# FMI edges and low pulses
# ------------------------------------------------------------------------------

def fmi_edges(time, fmi, threshold):
    low = fmi < threshold
    index = np.flatnonzero(low[1:] != low[:-1])
    fraction = (threshold - fmi[index]) / (fmi[index + 1] - fmi[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    falling = low[index + 1]
    return times, falling, bool(low[0]), bool(low[-1])


def low_pulses(time, fmi, threshold):
    times, falling, low_first, low_last = fmi_edges(time, fmi, threshold)
    begins = times[falling]
    ends = times[~falling]
    if low_first:
        begins = np.concatenate(([time[0]], begins))
    if low_last:
        ends = np.concatenate((ends, [time[-1]]))
    return begins, ends


def match_pulses(pauses, begins, ends, late):
    # index of the low pulse that shows each pause, or None
    used = np.zeros(begins.size, dtype=bool)
    matches = []
    for pause in pauses:
        overlap = ~used & (begins <= pause.end + late) & (ends >= pause.start)
        if overlap.any():
            index = int(np.flatnonzero(overlap)[0])
            used[index] = True
            matches.append(index)
        else:
            matches.append(None)
    return matches


def pause_edges(pauses, begins, ends, matches, low_first, low_last):
    # FMI fall and rise less the drive's half-depth points, in us
    figures = {}
    for number, (pause, index) in enumerate(zip(pauses, matches), 1):
        if index is None:
            continue
        if not (low_first and index == 0):
            figures[f"fall{number}_us"] = float(begins[index] - pause.start) * 1e6
        if not (low_last and index == begins.size - 1):
            figures[f"rise{number}_us"] = float(ends[index] - pause.end) * 1e6
    return figures


# ------------------------------------------------------------------------------
# Carrier peaks
# ------------------------------------------------------------------------------

def carrier_peaks(path, time, antenna):
    positive = antenna >= 0
    flips = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    if flips.size < 3:
        raise FrameError(f"{path}: no carrier in antenna")
    starts, stops = flips[:-1], flips[1:]
    lengths = stops - starts

    # Peak of each half cycle, the first sample at the half cycle's maximum.
    magnitude = np.abs(antenna)
    span = magnitude[starts[0]:stops[-1]]
    highest = np.maximum.reduceat(span, starts - starts[0])

    # In a full pause the antenna rings down to noise that changes sign at
    # almost every sample, and in a short run those slivers can outnumber the
    # carrier's half cycles. Only half cycles that reach a share of the
    # largest peak give the typical length.
    carrier = highest >= NOISE_SHARE * float(highest.max())
    typical = float(np.median(lengths[carrier]))
    if typical < MIN_HALF_CYCLE:
        raise FrameError(f"{path}: no carrier in antenna (half cycles of {typical:.1f} samples, "
                         f"at least {MIN_HALF_CYCLE} needed)")
    segment = np.repeat(np.arange(starts.size), lengths)
    hits = np.flatnonzero(span == highest[segment])
    first = np.concatenate(([True], segment[hits][1:] != segment[hits][:-1]))
    index = hits[first] + starts[0]

    # Slivers of noise at a zero crossing are no half cycle.
    keep = lengths >= typical / 2
    index = np.clip(index[keep], 1, antenna.size - 2)

    # Parabolic refinement
    before, at, after = magnitude[index - 1], magnitude[index], magnitude[index + 1]
    curve = before - 2 * at + after
    safe = np.where(curve < 0, curve, -1.0)
    shift = np.where(curve < 0, 0.5 * (before - after) / safe, 0.0)
    amplitude = at - 0.25 * (before - after) * shift
    step = time[index + 1] - time[index]
    return time[index] + shift * step, amplitude, typical * float(np.median(step))


def window_amplitude(path, peaks, start, stop, what):
    times, amplitudes, half_cycle = peaks
    inside = (times >= start) & (times <= stop)
    expected = (stop - start) / half_cycle
    if inside.sum() < max(MIN_PEAKS, PEAK_SHARE * expected):
        raise FrameError(f"{path}: no carrier {what} ({int(inside.sum())} peaks from "
                         f"{start * 1e6:.2f} to {stop * 1e6:.2f} us, about {expected:.0f} expected)")
    return float(np.median(amplitudes[inside]))


def pause_depth(path, time, antenna, peaks, level, pause, number):
    if not pause.full:
        return level - window_amplitude(path, peaks, pause.flat_start, pause.flat_end,
                                        f"during pause {number}")

    # A full pause leaves no carrier to measure, so its depth is the whole carrier
    # level. The coil must have rung down by the second half of the time the drive
    # sits at zero, or the drive does not belong to this antenna.
    begin, end = pause.zero
    quiet = (time >= (begin + end) / 2) & (time <= end)
    residue = float(np.abs(antenna[quiet]).max())
    if residue > QUIET_SHARE * level:
        raise FrameError(f"{path}: drive falls to zero in pause {number}, but the antenna still reaches "
                         f"{residue:.4f} V from {(begin + end) / 2 * 1e6:.2f} to {end * 1e6:.2f} us "
                         f"(at most {QUIET_SHARE * level:.4f} V)")
    return level


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(path, frame, pauses_expected, depth="largest", startup=(0.0, 350e-6), idle=(350e-6, 450e-6),
            vdd=None, late=3e-6, tail=20e-6, reference=20e-6, edges=False, log=None):
    time, drive, fmi, antenna = (frame[name] for name in COLUMNS)
    check_samples(path, time, min(startup[0], idle[0]), max(startup[1], idle[1]))

    # Burst
    pauses = find_pauses(time, drive, startup[1])
    if len(pauses) != pauses_expected:
        raise FrameError(f"{path}: drive holds {len(pauses)} complete pauses after "
                         f"{startup[1] * 1e6:.2f} us, {pauses_expected} expected")
    for number, pause in enumerate(pauses, 1):
        if pause.outer_start < idle[1] and pause.end > idle[0]:
            raise FrameError(f"{path}: pause {number} at {pause.start * 1e6:.2f} us falls in the idle window "
                             f"{idle[0] * 1e6:.2f} to {idle[1] * 1e6:.2f} us")
    burst = (pauses[0].start, pauses[-1].end + tail)
    if time[-1] < burst[1]:
        raise FrameError(f"{path}: too short (data end at {time[-1] * 1e6:.2f} us, the burst window "
                         f"at {burst[1] * 1e6:.2f} us)")

    # FMI
    threshold = vdd / 2 if vdd is not None else float(fmi.max()) / 2
    crossings, _, low_first, low_last = fmi_edges(time, fmi, threshold)
    begins, ends = low_pulses(time, fmi, threshold)
    in_burst = (begins >= burst[0]) & (begins <= burst[1])
    widths = ends[in_burst] - begins[in_burst]
    matches = match_pulses(pauses, begins, ends, late)

    # Modulation
    peaks = carrier_peaks(path, time, antenna)
    first = pauses[0].outer_start
    if first - reference < time[0]:
        raise FrameError(f"{path}: too short (the reference window starts at "
                         f"{(first - reference) * 1e6:.2f} us, before the data)")
    level = window_amplitude(path, peaks, first - reference, first, "before the first pause")
    depths = [pause_depth(path, time, antenna, peaks, level, pause, number)
              for number, pause in enumerate(pauses, 1)]

    if log is not None:
        print(f"frame: {path}, FMI threshold {threshold:.3f} V, carrier {level:.4f} V peak", file=log)
        for number, (pause, depth_v) in enumerate(zip(pauses, depths), 1):
            kind = ", full pause at the carrier level" if pause.full else ""
            print(f"frame: pause {number} from {pause.start * 1e6:.3f} to {pause.end * 1e6:.3f} us, "
                  f"depth {depth_v * 1e3:.2f} mV{kind}", file=log)
        for begin, end in zip(begins[in_burst], ends[in_burst]):
            print(f"frame: FMI low from {begin * 1e6:.3f} to {end * 1e6:.3f} us", file=log)

    figures = {
        "pauses_seen":   sum(index is not None for index in matches),
        "fmi_lows":      int(in_burst.sum()),
    }
    if widths.size:
        figures["low_min_us"] = float(widths.min()) * 1e6
        figures["low_max_us"] = float(widths.max()) * 1e6
    figures["mod_mv"] = (max(depths) if depth == "largest" else min(depths)) * 1e3
    figures["carrier_v"] = level
    figures["idle_edges"] = int(((crossings >= idle[0]) & (crossings <= idle[1])).sum())
    figures["startup_edges"] = int(((crossings >= startup[0]) & (crossings <= startup[1])).sum())
    if edges:
        figures.update(pause_edges(pauses, begins, ends, matches, low_first, low_last))
    return figures


def format_figures(figures):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"
            for name, value in figures.items()]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _supply(text, origin):
    try:
        value = float(text)
    except ValueError:
        raise FrameError(f"{origin} {text!r} is not a voltage") from None
    if not value > 0:
        raise FrameError(f"{origin} {text!r} is not a positive voltage")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nutask.frame",
                                     description="Pause, FMI and modulation figures of a frame run.")
    parser.add_argument("--pauses", type=int, required=True, help="pauses expected in the drive")
    parser.add_argument("--depth", choices=("largest", "smallest"), default="largest",
                        help="which pause's modulation is printed")
    parser.add_argument("--file", help=f"data file (default $SIGNOFF_DIR/{FILE_NAME})")
    parser.add_argument("--vdd", help="supply in V, FMI threshold at half of it (default $SIGNOFF_VDD, "
                                      "else half the highest FMI)")
    parser.add_argument("--startup", type=float, nargs=2, default=(0.0, 350e-6), metavar=("FROM", "TO"))
    parser.add_argument("--idle", type=float, nargs=2, default=(350e-6, 450e-6), metavar=("FROM", "TO"))
    parser.add_argument("--late", type=float, default=3e-6, help="FMI delay allowed after a pause ends, s")
    parser.add_argument("--tail", type=float, default=20e-6, help="burst window after the last pause, s")
    parser.add_argument("--reference", type=float, default=20e-6,
                        help="carrier reference window before the first pause, s")
    parser.add_argument("--edges", action="store_true",
                        help="print each pause's FMI fall and rise against the drive's half-depth points")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        path = data_path(options.file, FILE_NAME)
        if options.vdd is not None:
            vdd = _supply(options.vdd, "--vdd")
        elif os.environ.get("SIGNOFF_VDD"):
            vdd = _supply(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        else:
            vdd = None
        if options.pauses < 1:
            raise FrameError("--pauses must be at least 1")
        figures = measure(path, read_frame(path), options.pauses, options.depth, tuple(options.startup),
                          tuple(options.idle), vdd, options.late, options.tail, options.reference,
                          options.edges, log=sys.stderr)
    except FrameError as error:
        print(f"frame: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
