# ==============================================================================
# noise.py  input-referred noise and false-edge margin
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

from nutask.wrdata import DataError, read_text

BOLTZMANN   = 1.380649e-23
FILTER_CAP  = 5e-12        # four 25 um x 25 um MIM units on A
LOG_NAME    = "run.log"
TOTALS_NAME = "noise_totals.txt"
NEEDED      = ("trip_mv", "gain", "out_uv", "high_density", "high_ohms",
               "xhigh_density", "xhigh_ohms")

ASSIGNMENT  = re.compile(r"^\s*([A-Za-z_][\w.\-]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# ngspice's print gives one "name = value" a line; later lines win, as in the log.
def assignments(text):
    values = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def number(values, name, source):
    try:
        return float(values[name])
    except KeyError:
        raise DataError(f"{source}: no {name}") from None
    except ValueError:
        raise DataError(f"{source}: {name} is not a number ({values[name]})") from None


def figures_from_log(text, source=LOG_NAME):
    values = assignments(text)
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise DataError(f"{source}: the deck printed no {', '.join(missing)}")
    return {name: number(values, name, source) for name in NEEDED}


# Output-noise totals of the resistors inside one instance, rbody and rhead of
# each, without the thermal and flicker parts that repeat them.
def resistor_totals(text, instance, source=TOTALS_NAME):
    values = assignments(text)
    if "onoise_total" not in values:
        raise DataError(f"{source}: no onoise_total (the deck must print the noise2 plot)")
    prefix = f"onoise_total_r.{instance.lower()}."
    parts = [number(values, name, source) for name in values
             if name.startswith(prefix) and "_" not in name.rsplit(".", 1)[-1]]
    if not parts:
        raise DataError(f"{source}: no resistor under {instance}")
    return parts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def thermal_density(ohms, kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin * ohms)


def ktc_uv(kelvin, capacitance=FILTER_CAP):
    return math.sqrt(BOLTZMANN * kelvin / capacitance) * 1e6


def measure(figures, resistor_parts, celsius):
    kelvin = celsius + 273.15
    if kelvin <= 0:
        raise DataError(f"temperature {celsius} C is below absolute zero")
    if not figures["gain"] > 0:
        raise DataError(f"gain {figures['gain']} is not positive")
    for name in ("high_ohms", "xhigh_ohms"):
        if not figures[name] > 0:
            raise DataError(f"{name} {figures[name]} is not positive")

    input_uv  = figures["out_uv"] / figures["gain"]
    offset_uv = math.sqrt(sum(part ** 2 for part in resistor_parts)) * 1e6 / figures["gain"]
    filter_uv = ktc_uv(kelvin)
    total_uv  = math.hypot(input_uv, filter_uv)
    return {
        "input_uv":        input_uv,
        "offset_r_uv":     offset_uv,
        "ktc_uv":          filter_uv,
        "total_uv":        total_uv,
        "margin_sigma":    figures["trip_mv"] * 1e3 / total_uv,
        "high_po_ratio":   figures["high_density"] / thermal_density(figures["high_ohms"], kelvin),
        "xhigh_po_ratio":  figures["xhigh_density"] / thermal_density(figures["xhigh_ohms"], kelvin),
    }


def format_figures(figures):
    return [f"{name} = {value:.4g}" for name, value in figures.items()]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nutask.noise",
                                     description="Input-referred noise and false-edge margin of the comparator.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature, C (default $SIGNOFF_TEMP)")
    parser.add_argument("--instance", default="xcomp", help="instance whose resistors are summed")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise DataError("no run folder: give --dir or set SIGNOFF_DIR")
        celsius = options.temp
        if celsius is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise DataError("no temperature: give --temp or set SIGNOFF_TEMP")
            try:
                celsius = float(os.environ["SIGNOFF_TEMP"])
            except ValueError:
                raise DataError(f"SIGNOFF_TEMP is not a number ({os.environ['SIGNOFF_TEMP']})") from None
        folder = Path(folder)
        figures = figures_from_log(read_text(folder / LOG_NAME), folder / LOG_NAME)
        parts = resistor_totals(read_text(folder / TOTALS_NAME), options.instance, folder / TOTALS_NAME)
        result = measure(figures, parts, celsius)
    except DataError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
