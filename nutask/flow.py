# ==============================================================================
# flow.py  slack and routing figures of the counter's flow
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS      = ("slow", "fast")
TIMING_KEYS  = ("corner", "setup_slack_ns", "hold_slack_ns", "untimed_registers")
NO_PATH_NS   = 1e6      # OpenSTA gives about 1e21 ns when nothing is constrained
ROUTE_COUNT  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
MARKER       = re.compile(r"^violation type:")


class FlowError(Exception):
    pass


def _read(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror})") from None


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def _number(path, key, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {key} is not a number ({text!r})") from None
    if not math.isfinite(value) or abs(value) > NO_PATH_NS:
        raise FlowError(f"{path}: {key} = {text} means no constrained path")
    return value


def read_timing(path):
    values = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or key not in TIMING_KEYS:
            raise FlowError(f"{path}:{number}: unexpected line {line!r}")
        if key in values:
            raise FlowError(f"{path}:{number}: {key} given twice")
        values[key] = value
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")

    untimed = values["untimed_registers"]
    if not untimed.isdigit():
        raise FlowError(f"{path}: untimed_registers is not a count ({untimed!r})")
    if int(untimed):
        raise FlowError(f"{path}: {untimed} register inputs have no timed path")
    return {
        "corner": values["corner"],
        "setup_slack_ns": _number(path, "setup_slack_ns", values["setup_slack_ns"]),
        "hold_slack_ns": _number(path, "hold_slack_ns", values["hold_slack_ns"]),
    }


def worst_slacks(results):
    corners = [result["corner"] for result in results]
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"timing needs exactly the corners {' and '.join(CORNERS)}, got {' '.join(corners) or 'none'}")
    return {
        "setup_slack_ns": min(result["setup_slack_ns"] for result in results),
        "hold_slack_ns": min(result["hold_slack_ns"] for result in results),
    }


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The log gives the count after each pass of the detailed router, and the
# report lists the markers left after the last. Both must agree.
def route_violations(log_path, report_path):
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, _read(log_path).splitlines()) if match]
    if not counts:
        raise FlowError(f"{log_path}: no count of violations from the detailed router")
    markers = sum(1 for line in _read(report_path).splitlines() if MARKER.match(line))
    if markers != counts[-1]:
        raise FlowError(f"{report_path}: {markers} markers, but the log's last count is {counts[-1]}")
    return counts[-1]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nutask.flow")
    parser.add_argument("--timing", nargs="+", required=True, help="one file from time_corner.tcl per corner")
    parser.add_argument("--route-log", required=True, help="the detailed router's log (5_2_route.log)")
    parser.add_argument("--route-report", required=True, help="its marker report (5_route_drc.rpt)")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        slacks = worst_slacks([read_timing(path) for path in options.timing])
        violations = route_violations(options.route_log, options.route_report)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
