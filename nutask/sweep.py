# ==============================================================================
# sweep.py  channel model over depth, carrier and corner
# ==============================================================================

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutask import iso15693
from nutask.extract import crossings
from nutask.model import CARD_FILE, ROOT, BenchError, model_lines, run
from nutask.wrdata import DataError, read_columns

CORNERS  = ("tt_1v80_27C", "ss_1v62_m20C", "ff_1v98_85C")
CARRIERS = (13.553e6, 13.56e6, 13.567e6)        # Hz, nominal and 7 kHz either side
DATA     = (0xE4, 0x0C, 0x26)   # every symbol, and 11 before 00 for the closest pauses
FIELDS   = {"weak": 2.0, "strong": 3.3}         # V, antenna peak; strong at the limiter's level
INDEX30  = 1 - 0.7 / 1.3                        # dip of a modulation index of 30%

# Each depth is a field, the dip of its antenna peak (V) and a label: 25 to
# 400 mV at the weak field, then the deep pauses that the release path takes.
DEPTHS = (
    ("weak", 25e-3, "25 mV"),
    ("weak", 50e-3, "50 mV"),
    ("weak", 100e-3, "100 mV"),
    ("weak", 200e-3, "200 mV"),
    ("weak", 400e-3, "400 mV"),
    ("weak", INDEX30 * FIELDS["weak"], "46%"),
    ("weak", FIELDS["weak"], "100%"),
    ("strong", 400e-3, "400 mV"),
    ("strong", INDEX30 * FIELDS["strong"], "46%"),
    ("strong", FIELDS["strong"], "100%"),
)

FIELD_ON  = 1e-6       # s, rise of the field
COIL_TAU  = 0.70e-6    # s, envelope time constant of the tuned coil
SETTLE    = 400e-6     # s, frame start, once the filter has settled
TAIL      = 60e-6      # s, after the frame
EDGE      = 0.5e-6     # s, each pause edge, centred on the half-depth point
IDLE      = 50e-6      # s, carrier before the frame in which FMI must stay high
WIDTH     = 9.44e-6    # s, nominal FMI low
TOLERANCE = 1.5e-6     # s, allowed error of each FMI low
LATE      = 5e-6       # s, latest FMI fall after a pause's end

# ngspice's res_xhigh_po has no temperature coefficient, so the extremes are run
# again with its time constants moved by the silicon's, taken from 27 C.
XHIGH_TC  = -2.5e-3    # 1/K
SILICON   = {"ss_1v62_m20C": -20.0, "ff_1v98_85C": 85.0}
SUFFIX    = "_silicon_rc"
VARIANTS  = CORNERS + tuple(corner + SUFFIX for corner in SILICON)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pause_times(carrier, data=DATA):
    return [SETTLE + cycles / carrier for cycles in iso15693.pause_cycles(data)]


def envelope_lines(carrier, peak, dip, data=DATA):
    width = iso15693.PAUSE / carrier
    low = peak - dip
    points = [(0.0, 0.0), (FIELD_ON, peak)]
    for start in pause_times(carrier, data):
        points += [(start - EDGE / 2, peak), (start + EDGE / 2, low),
                   (start + width - EDGE / 2, low), (start + width + EDGE / 2, peak)]
    body = " ".join(f"{time:.9e} {value:.6f}" for time, value in points)
    return [f"venvelope ENVELOPE 0 pwl({body})"]


def stop_time(carrier, data=DATA):
    return SETTLE + iso15693.frame_cycles(data) / carrier + TAIL


# ------------------------------------------------------------------------------
# Pause check
# ------------------------------------------------------------------------------

def check_frame(time, fmi, vdd, pauses, width=WIDTH):
    """Every pause gives one FMI low of width +- TOLERANCE, and FMI has no other edge.

    The check starts IDLE before the first pause; FMI must be high there."""
    start = pauses[0] - IDLE
    inside = time >= start
    if not inside.any():
        raise DataError(f"data end at {time[-1] * 1e6:.2f} us, before the frame window at {start * 1e6:.2f} us")
    level = vdd / 2
    edge_times, senses = crossings(time[inside], fmi[inside], level)

    result = {"pauses": len(pauses), "seen": 0, "lows": 0, "extra": 0,
              "low_min_us": None, "low_max_us": None, "reasons": []}
    if fmi[inside][0] < level:
        result["reasons"].append(f"FMI low at {start * 1e6:.1f} us, before the frame")

    # FMI lows, each from a fall to the next rise
    lows = []
    index = 0
    while index < len(edge_times):
        if senses[index] < 0:
            rise = edge_times[index + 1] if index + 1 < len(edge_times) else None
            lows.append((edge_times[index], rise))
            index += 2
        else:
            index += 1
    result["lows"] = len(lows)

    matched = [0] * len(pauses)
    widths = []
    for fall, rise in lows:
        owner = [k for k, pause in enumerate(pauses) if pause <= fall < pause + width + LATE]
        if not owner:
            result["extra"] += 1
            result["reasons"].append(f"FMI low at {fall * 1e6:.2f} us outside every pause")
            continue
        matched[owner[0]] += 1
        if rise is None:
            result["reasons"].append(f"FMI still low at the end, from {fall * 1e6:.2f} us")
            continue
        widths.append(rise - fall)
        if abs(rise - fall - width) > TOLERANCE:
            result["reasons"].append(f"FMI low for {(rise - fall) * 1e6:.2f} us from {fall * 1e6:.2f} us")

    result["seen"] = sum(1 for count in matched if count == 1)
    for k, count in enumerate(matched):
        if count != 1:
            result["reasons"].append(f"pause {k + 1} at {pauses[k] * 1e6:.2f} us gave {count} FMI lows")
    if widths:
        result["low_min_us"] = min(widths) * 1e6
        result["low_max_us"] = max(widths) * 1e6
    result["passed"] = not result["reasons"]
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_card(corner, out):
    folder = out / "blocks" / corner
    command = ["signoff", "sim", "signoff/nutask.toml", "model", "--corner", corner, "--out", str(folder)]
    log = out / f"blocks_{corner}.log"
    with log.open("w") as output:
        subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    card = folder / "spec" / "model" / corner / CARD_FILE
    if not card.is_file():
        raise BenchError(f"{card}: the model bench wrote no card at {corner}; see {log}")
    return json.loads(card.read_text())


# The filter's RC and the release path's tau_lag are both set by res_xhigh_po.
def silicon_card(card, celsius):
    moved = dict(card)
    for name in ("rc", "tau_lag"):
        moved[name] = card[name] * (1 + XHIGH_TC * (celsius - 27.0))
    return moved


def case_name(corner, carrier, field, label):
    depth = label.replace(" mV", "mv").replace("%", "pc")
    return f"{corner}_{carrier / 1e3:.0f}k_{field}_{depth}"


def run_case(out, corner, card, carrier, depth):
    field, dip, label = depth
    folder = out / "cases" / case_name(corner, carrier, field, label)
    folder.mkdir(parents=True, exist_ok=True)
    generated = model_lines(card) + [f".param carrier = {carrier:.9g}", f".param coil_tau = {COIL_TAU:.9g}",
                                     f".csparam t_stop = {stop_time(carrier):.9e}"]
    run(folder, "frame.sp", generated + envelope_lines(carrier, FIELDS[field], dip), with_kit=False)
    data = read_columns(folder / "frame.txt", ("time", "fmi", "lead"))
    np.savez_compressed(folder / "frame.npz", **{name: values.astype(np.float32) for name, values in data.items()})
    (folder / "frame.txt").unlink()
    result = check_frame(data["time"], data["fmi"], card["vdd"], pause_times(carrier))
    result.update(corner=corner, carrier_hz=carrier, field=field, peak_v=FIELDS[field], depth=label,
                  depth_mv=dip * 1e3, case=folder.name)
    return result


def sweep(out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        cards = dict(zip(CORNERS, pool.map(lambda corner: corner_card(corner, out), CORNERS)))
        for corner, celsius in SILICON.items():
            cards[corner + SUFFIX] = silicon_card(cards[corner], celsius)
        cases = [(corner, carrier, depth) for corner in VARIANTS for depth in DEPTHS for carrier in CARRIERS]
        results = list(pool.map(lambda case: run_case(out, case[0], cards[case[0]], *case[1:]), cases))
    return cards, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nutask.sweep")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        cards, results = sweep(args.out, args.jobs)
    except (BenchError, DataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    summary = {
        "command": "make sweep",
        "data": [f"0x{byte:02X}" for byte in DATA],
        "fields_v": FIELDS,
        "coil_tau_us": COIL_TAU * 1e6,
        "cards": cards,
        "results": results,
    }
    (args.out / "results.json").write_text(json.dumps(summary, indent=2) + "\n")
    failed = [result for result in results if not result["passed"]]
    for result in results:
        verdict = "pass" if result["passed"] else "FAIL " + "; ".join(result["reasons"][:2])
        print(f"{result['case']}: {result['seen']}/{result['pauses']} pauses, {result['lows']} lows, {verdict}")
    print(f"{len(results) - len(failed)} of {len(results)} cases pass")
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
