# ==============================================================================
# logic.py  checks of the self-test counter's logic bench
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from nutask.wrdata import read_text

REGISTERS   = ("pauses", "last", "shortest", "longest")
RESET       = {"pauses": 0, "last": 0, "shortest": 255, "longest": 0}
PINS        = ("carrier", "gated", "cut", "test_en_d", "clear_d", "tin_d")
UNKNOWN     = -1
SCALES      = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SETTLE      = 1e-6      # after exit, outputs must be at reset and still


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Signal:
    def __init__(self, name, times, values):
        self.name = name
        self.times = np.asarray(times, dtype=float)
        self.values = np.asarray(values, dtype=int)

    def at(self, time):
        index = int(np.searchsorted(self.times, time, side="right")) - 1
        return UNKNOWN if index < 0 else int(self.values[index])

    def edges(self, rising):
        before = self.values[:-1]
        after = self.values[1:]
        wanted = (before == 0) & (after == 1) if rising else (before == 1) & (after == 0)
        return self.times[1:][wanted]

    def changes(self, after):
        return self.times[(self.times > after) & (np.arange(self.times.size) > 0)]


def _value(text, path, line_number):
    if text in "01":
        return int(text)
    if text in "xXzZ":
        return UNKNOWN
    raise LogicError(f"{path}: line {line_number}: value {text!r} is not 0, 1, x or z")


def read_vcd(path):
    path = Path(path)
    text = read_text(path, LogicError)

    scale = None
    names = {}
    changes = {}
    time = None
    in_body = False
    lines = text.splitlines()
    number = 0
    while number < len(lines):
        line = lines[number].strip()
        number += 1
        if not line:
            continue

        # header
        if not in_body:
            if line.startswith("$timescale"):
                while "$end" not in line and number < len(lines):
                    line += " " + lines[number].strip()
                    number += 1
                fields = line.replace("$timescale", "").replace("$end", "").split()
                spec = "".join(fields)
                digits = spec.rstrip("mupnfs")
                unit = spec[len(digits):]
                if not digits.isdigit() or unit not in SCALES:
                    raise LogicError(f"{path}: line {number}: timescale {spec!r} not understood")
                scale = int(digits) * SCALES[unit]
            elif line.startswith("$var"):
                fields = line.split()
                if len(fields) < 6 or fields[-1] != "$end":
                    raise LogicError(f"{path}: line {number}: $var line not understood")
                if fields[2] != "1":
                    raise LogicError(f"{path}: line {number}: {fields[4]} is {fields[2]} bits wide, "
                                     f"the bench dumps single bits")
                names[fields[3]] = fields[4].lower()
                changes[fields[4].lower()] = ([], [])
            elif line.startswith("$enddefinitions"):
                if scale is None:
                    raise LogicError(f"{path}: no $timescale before the definitions end")
                if not names:
                    raise LogicError(f"{path}: no signals defined")
                in_body = True
            continue

        # value changes
        if line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except ValueError:
                raise LogicError(f"{path}: line {number}: time {line!r} is not a number") from None
        elif line.startswith("$"):
            continue
        else:
            code = line[1:]
            if code not in names:
                raise LogicError(f"{path}: line {number}: unknown signal code {code!r}")
            if time is None:
                time = 0.0
            times, values = changes[names[code]]
            times.append(time)
            values.append(_value(line[0], path, number))

    if not in_body:
        raise LogicError(f"{path}: no $enddefinitions, the file is cut short or not a VCD")
    return {name: Signal(name, *changes[name]) for name in changes}


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

def register(signals, name, time):
    value = 0
    for bit in range(8):
        level = signals[f"{name}{bit}"].at(time)
        if level == UNKNOWN:
            return None
        value |= level << bit
    return value


def register_changes(signals, after):
    times = [signals[f"{name}{bit}"].changes(after) for name in REGISTERS for bit in range(8)]
    return np.sort(np.concatenate(times))


def _require(signals, path):
    wanted = list(PINS) + [f"{name}{bit}" for name in REGISTERS for bit in range(8)]
    missing = [name for name in wanted if name not in signals]
    if missing:
        raise LogicError(f"{path}: no signal {', '.join(missing)}")


def _first(times, after, what):
    later = times[times > after]
    if not later.size:
        raise LogicError(f"the run holds no {what}")
    return float(later[0])


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check(signals, window, path="run"):
    _require(signals, path)
    failures = []

    # Test mode, CLEAR and the end of the run
    test_en = signals["test_en_d"]
    entry = _first(test_en.edges(True), -1.0, "TEST_EN rise")
    exit_time = _first(test_en.edges(False), entry, "TEST_EN fall after entry")
    cleared = _first(signals["clear_d"].edges(False), entry, "CLEAR pulse in test mode")
    if cleared > exit_time:
        raise LogicError("CLEAR ends after test mode is left")

    # The counts are read before TIN moves up for exit, because VB then steps
    # above A and FMI falls until test mode is left.
    read_time = _first(signals["tin_d"].edges(True), entry, "TIN rise after entry")
    if not cleared < read_time <= exit_time:
        raise LogicError(f"TIN rises at {read_time * 1e6:.3f} us, not between CLEAR and exit")
    end = max(float(signal.times[-1]) for signal in signals.values() if signal.times.size)

    # Carrier period from its rising edges
    carrier = signals["carrier"].edges(True)
    if carrier.size < 100:
        raise LogicError(f"only {carrier.size} carrier edges")
    period = float(np.median(np.diff(carrier)))

    # Pauses that the stimulus holds, between CLEAR and the read
    cut = signals["cut"]
    starts = cut.edges(False)
    ends = cut.edges(True)
    held = []
    for start in starts[(starts > cleared) & (starts < read_time)]:
        later = ends[ends > start]
        if not later.size or later[0] > read_time:
            raise LogicError(f"the pause from {start * 1e6:.3f} us does not end before the read")
        cycles = int(((carrier >= start) & (carrier < later[0])).sum())
        held.append((float(start), float(later[0]), cycles))
    if not held:
        raise LogicError("the stimulus holds no pause between CLEAR and the read")
    allowance = int(np.ceil(window / period)) + 1
    last_held = held[-1][2]
    shortest_held = min(cycles for _, _, cycles in held)
    longest_held = max(cycles for _, _, cycles in held)

    # Held in reset before entry, and known when CLEAR arrives
    for name in REGISTERS:
        value = register(signals, name, entry)
        if value != RESET[name]:
            failures.append(f"{name} reads {'unknown' if value is None else value} before entry, "
                            f"not {RESET[name]}")
    rises = signals["clear_d"].edges(True)
    rises = rises[(rises > entry) & (rises < cleared)]
    clear_start = float(rises[-1]) if rises.size else entry
    unknown = [name for name in REGISTERS if register(signals, name, clear_start) is None]
    if unknown:
        failures.append(f"{', '.join(unknown)} unknown when CLEAR arrives")

    # No pause counted between CLEAR and the burst
    before = register(signals, "pauses", held[0][0])
    if before is None:
        failures.append("pauses unknown when the burst starts")
    elif before != 0:
        failures.append(f"{before} pauses counted between CLEAR and the burst")

    # Counts read at the end of the burst
    figures = {"pauses_held": len(held), "cycles_shortest_held": shortest_held,
               "cycles_longest_held": longest_held}
    read = {name: register(signals, name, read_time) for name in REGISTERS}
    expected = {"pauses": (len(held), len(held)),
                "last": (last_held - allowance, last_held + allowance),
                "shortest": (shortest_held - allowance, shortest_held + allowance),
                "longest": (longest_held - allowance, longest_held + allowance)}
    for name in REGISTERS:
        value = read[name]
        if value is None:
            failures.append(f"{name} unknown when read")
            continue
        figures["pauses_seen" if name == "pauses" else f"width_{name}"] = value
        low, high = expected[name]
        if not low <= value <= high:
            failures.append(f"{name} reads {value}, expected {low} to {high}")
    if None not in (read["shortest"], read["longest"]) and read["shortest"] > read["longest"]:
        failures.append(f"shortest {read['shortest']} exceeds longest {read['longest']}")

    # Reset values after exit, and no register or clock activity
    for name in REGISTERS:
        value = register(signals, name, exit_time + SETTLE)
        if value != RESET[name]:
            failures.append(f"{name} reads {'unknown' if value is None else value} after exit, "
                            f"not {RESET[name]}")
    moved = register_changes(signals, exit_time + SETTLE)
    if moved.size:
        failures.append(f"registers change {moved.size} times after exit, first at {moved[0] * 1e6:.3f} us")
    if end < exit_time + SETTLE + 10 * period:
        raise LogicError("the run ends too soon after exit to see the clock stop")

    gated = signals["gated"].edges(True)
    running = int(((gated > entry) & (gated < exit_time)).sum())
    early = int((gated < entry).sum())
    late = int((gated > exit_time + 2 * period).sum())
    if running == 0:
        failures.append("the gated clock never ran in test mode")
    if early:
        failures.append(f"the gated clock rises {early} times before entry")
    if late:
        failures.append(f"the gated clock rises {late} times after exit")
    figures["gated_edges_outside"] = early + late

    return failures, figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nutask.logic",
                                     description="Checks of the self-test counter's logic bench.")
    parser.add_argument("vcd", help="event dump of the bench (eprvcd)")
    parser.add_argument("--window", type=float, default=1.5e-6,
                        help="detection window either side of a pause's width, s")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        if not options.window > 0:
            raise LogicError("--window must be positive")
        failures, figures = check(read_vcd(options.vcd), options.window, options.vcd)
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"logic: failed: {failure}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
