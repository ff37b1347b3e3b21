# ==============================================================================
# model.py  block runs, model card and trip check of the channel model
# ==============================================================================

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from nutask import extract
from nutask.wrdata import DataError, read_columns

ROOT      = Path(__file__).resolve().parents[1]
DECKS     = ROOT / "benches" / "model"
OSDI      = ROOT / "build" / "model" / "nutask.osdi"
CARD_FILE = "model_card.json"

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

VBI        = 0.5         # V, VB level of the follower run
REST_AT    = 4e-6        # s, rest sample of every ramp
RAMP_START = 25e-6       # s, ramp start of the ramp benches
STEP_EDGE  = 20e-9       # s, step edge of comparator_step.sp
PEAKS      = (1.95, 2.05)                      # V, carrier peaks of rectifier.sp
LEVELS     = ((10e-6, 15e-6), (20e-6, 25e-6))  # s, settled windows of the two peaks
DROOP      = (26e-6, 28e-6)                    # s, window with the carrier off
OVERDRIVES = (10e-3, 3e-3)                     # V, beyond the falling trip
RAMP_SLOPE = 200         # V/s, ramp of comparator_ramp.sp and of the servo
LAG_ROUNDS = 6           # passes of the integrator fit
C_ENV      = 5e-12       # F, hold capacitor, as drawn
C_HPF      = 5e-12       # F, filter capacitor, as drawn
RECT_IS    = 1e-6        # A, model diode at zero drive
RECT_SLOPE = 0.04        # V, model diode drive per e-fold

# release_path.sp and release_model.sp, on the timeline of release_field.spice
CARRIER     = 13.56e6                      # Hz
PERIOD      = 1 / CARRIER                  # s
FIELD       = {"weak": 2.0, "nudge": 2.08, "strong": 3.3}   # V, carrier peaks
RATE        = 150e3                        # V/s, ramp of the peak for each detector
WEAK        = (14e-6, 22e-6)               # s, steady weak carrier, D at rest
STRONG      = (47e-6, 55e-6)               # s, steady strong carrier
NUDGE       = 22.01e-6                     # s, middle of the small step
LAG_FIT     = (22.3e-6, 31.4e-6)           # s, decay of D after it
ENVF_DROOP  = (31.55e-6, 31.65e-6)         # s, no carrier, before DEEP can set
RET_RAMP    = 33e-6                        # s, rising ramp starts
DEEP_RAMP   = 55e-6                        # s, falling ramp starts
KICK_SETTLE = 0.3e-6                       # s, from a detector edge to its kick's reading
C_ENVF      = 0.5e-12                      # F, load of ENVF, C1 with C2 in series with C3, as drawn
DET_RATE    = 16e6                         # 1/s, model detector slew, a full swing in 62 ns
DET_SLOPE   = 5e-3                         # V, model detector overdrive that saturates the slew


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILED  = re.compile(r"^\s*error|timestep too small|simulations? aborted", re.IGNORECASE)


# Project files are inlined, since ngspice resolves a nested include from the
# run folder and not from the project.
def inline(path, seen=()):
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and (ROOT / match.group(1)).is_file():
            lines.append(f"* {line.strip()}")
            lines.extend(inline(ROOT / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return lines


def assemble(name, generated, with_kit):
    source = DECKS / name
    if not source.is_file():
        raise BenchError(f"{source}: no such deck")
    body = inline(source)
    head = [body[0]]
    if with_kit:
        head += [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(head + generated + body[1:]) + "\n"


def run(folder, name, generated=(), with_kit=True):
    deck = folder / name
    deck.write_text(assemble(name, list(generated), with_kit))
    log = deck.with_suffix(".log")
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if FAILED.search(line)]
    if status != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"{deck}: ngspice failed ({reason}); see {log}")


def params(**values):
    return [f".param {name} = {value:.9g}" for name, value in values.items()]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def followers(folder):
    run(folder, "follower.sp", params(vbi=VBI))
    data = read_columns(folder / "follower.txt", ("time", "a", "vb", "inp", "inn"))
    return extract.follower_figures("follower.txt", data["time"], data["a"], data["vb"],
                                    data["inp"], data["inn"], 18e-6, 38e-6, 58e-6)


def comparator(folder, vdd, vcm):
    run(folder, "comparator_ramp.sp", params(vcm=vcm))
    data = read_columns(folder / "comparator_ramp.txt", ("time", "input", "fmi"))
    fall, rise = extract.trip_points("comparator_ramp.txt", data["time"], data["input"], data["fmi"],
                                     vdd, REST_AT, RAMP_START)

    large, small = OVERDRIVES
    levels = params(vcm=vcm, fall10=-(fall + large), rise10=-rise + large, fall3=-(fall + small))
    run(folder, "comparator_step.sp", levels)
    data = read_columns(folder / "comparator_step.txt", ("time", "steps", "fmi"))
    steps = [(5e-6 + STEP_EDGE / 2, -1), (10e-6 + STEP_EDGE / 2, +1), (30e-6 + STEP_EDGE / 2, -1)]
    fall10, rise10, fall3 = extract.delays("comparator_step.txt", data["time"], data["fmi"], vdd, steps)
    return {"fall": fall, "rise": rise, "fall10": fall10, "rise10": rise10, "fall3": fall3}


def hpf(folder):
    run(folder, "hpf.sp")
    lead = read_columns(folder / "hpf_op.txt", ("lead",))["lead"]
    if abs(lead[0]) > 1e-3:
        raise BenchError(f"hpf_op.txt: A sits {lead[0] * 1e3:.3f} mV from VB at the operating point "
                         "(false operating point of the xhigh_po resistor)")
    data = read_columns(folder / "hpf_ac.txt", ("frequency", "gain"))
    band, rc = extract.filter_corner("hpf_ac.txt", data["frequency"], data["gain"])
    return {"band": band, "rc": rc}


def rectifier(folder):
    run(folder, "rectifier.sp", params(peak1=PEAKS[0], peak2=PEAKS[1]))
    data = read_columns(folder / "rectifier.txt", ("time", "antenna", "env"))
    return extract.rectifier_figures("rectifier.txt", data["time"], data["antenna"], data["env"],
                                     LEVELS[0], LEVELS[1], DROOP)


def release_figures(name, data, level):
    """ENVF's line and droop, and D's coupling, decay and detector trips, from a run
    on release_field.spice. level is the middle of the DEEP and RET outputs."""
    time, antenna, envf, lag = data["time"], data["antenna"], data["envf"], data["lag"]
    figures = extract.envelope_line(name, time, antenna, envf, WEAK, STRONG, PERIOD)

    times, _ = extract.crossings(time, data["deep"], level)
    if ((times >= ENVF_DROOP[0]) & (times <= ENVF_DROOP[1])).any():
        raise DataError(f"{name}: DEEP set inside the droop window, which its kick would bend")
    figures["droop"] = extract.droop_rate(name, time, antenna, envf, ENVF_DROOP)
    figures.update(extract.lag_decay(name, time, lag, envf, NUDGE, WEAK, LAG_FIT, PERIOD))

    ret = extract.detector_trip(name, time, lag, data["ret"], level, RET_RAMP, PERIOD, settle=KICK_SETTLE)
    if not (ret["trip"] > 0 and ret["kick"] > 0 and ret["slope"] > 0):
        raise DataError(f"{name}: RET set with D {ret['trip'] * 1e3:.1f} mV from rest, kicked by "
                        f"{ret['kick'] * 1e3:.1f} mV, on a slope of {ret['slope'] * 1e-3:.1f} mV/us; "
                        "each must be positive")
    deep = extract.detector_trip(name, time, lag, data["deep"], level, DEEP_RAMP, PERIOD, settle=KICK_SETTLE)
    if not (deep["trip"] < 0 and deep["kick"] < 0 and deep["slope"] < 0):
        raise DataError(f"{name}: DEEP set with D {deep['trip'] * 1e3:.1f} mV from rest, kicked by "
                        f"{deep['kick'] * 1e3:.1f} mV, on a slope of {deep['slope'] * 1e-3:.1f} mV/us; "
                        "each must be negative")
    figures.update(v_ret=ret["trip"], kick_ret=ret["kick"], ret_slope=ret["slope"],
                   v_deep=-deep["trip"], kick_deep=-deep["kick"], deep_slope=-deep["slope"])

    rest = (time >= WEAK[0]) & (time <= WEAK[1])
    figures["ripple"] = float(np.ptp(lag[rest]))
    return figures


def release(folder, vdd):
    run(folder, "release_path.sp", params(rate=RATE, **FIELD))
    return read_release(folder / "release_path.txt", vdd)


def read_release(path, vdd):
    names = ("time", "antenna", "envf", "lag", "vmd", "deep_low", "ret_high", "deep", "ret")
    data = read_columns(path, names)
    figures = release_figures(path.name, data, vdd / 2)
    rest = (data["time"] >= WEAK[0]) & (data["time"] <= WEAK[1])
    figures["vmd"] = float(data["vmd"][rest].mean())
    figures["deep_string"] = float(data["deep_low"][rest].mean())
    figures["ret_string"] = float(data["ret_high"][rest].mean())
    return figures


def channel(folder, vdd):
    run(folder, "channel.sp")
    return servo_trip(folder / "channel.txt", vdd)


def servo_trip(path, vdd):
    data = read_columns(path, ("time", "a", "vb", "fmi"))
    trip, _ = extract.falling_trip(path.name, data["time"], data["a"] - data["vb"], data["fmi"],
                                   vdd, REST_AT, RAMP_START)
    return trip


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

# The model's diode needs some forward drive to replace the sink's charge at
# each carrier peak, so that drive is taken off the measured offset.
def diode_drive(gain, peak, current):
    spread = np.sqrt(np.pi * gain * peak / (2 * RECT_SLOPE))
    return RECT_SLOPE * np.log(current * spread / RECT_IS)


# The fast envelope's diode needs more drive at the strong level, where its
# conduction angle is narrower, so the line is fitted through both levels with
# that drive added, and refitted since the drive depends on the gain.
def envelope_card(path):
    current = C_ENVF * path["droop"]
    low, high = path["peak_low"], path["peak_high"]
    gain = path["gain"]
    for _ in range(4):
        drives = [diode_drive(gain, peak, current) for peak in (low, high)]
        gain = (path["env_high"] - path["env_low"] + drives[1] - drives[0]) / (high - low)
    offset = gain * high - path["env_high"] - diode_drive(gain, high, current)
    return gain, offset


def card(vdd, blocks):
    follower, comp, filt, rect = blocks["follower"], blocks["comparator"], blocks["hpf"], blocks["rectifier"]
    path = blocks["release"]

    # The comparator's trip points were read on a ramp, so they hold its own lag.
    # The model's thresholds lie inside them by the model's lag, which narrows
    # the hysteresis by twice the lag. Each delay step then overdrives the model
    # by the lag more, so the fit is repeated until the lag settles.
    large, small = OVERDRIVES
    lag = 0.0
    for _ in range(LAG_ROUNDS):
        rate, slope = extract.fit_integrator(comp["fall10"], comp["fall3"], large + lag, small + lag)
        lag = extract.ramp_lag(rate, slope, RAMP_SLOPE)

    # Each detector's trip was read on a ramp of D, as the comparator's was, and
    # each kick over a period from KICK_SETTLE after the edge, once it had decayed.
    envf_gain, envf_offset = envelope_card(path)
    decayed = np.exp(-(KICK_SETTLE + PERIOD / 2) / path["tau"])
    deep_lag = extract.ramp_lag(DET_RATE, DET_SLOPE, path["deep_slope"])
    ret_lag = extract.ramp_lag(DET_RATE, DET_SLOPE, path["ret_slope"])
    return {
        "vdd": vdd,
        "rect_gain": rect["gain"],
        "rect_offset": rect["offset"] - diode_drive(rect["gain"], rect["peak"], C_ENV * rect["droop"]),
        "rect_is": RECT_IS,
        "rect_slope": RECT_SLOPE,
        "c_env": C_ENV,
        "droop": rect["droop"],
        "c_hpf": C_HPF,
        "rc": filt["rc"],
        "hpf_band": filt["band"],
        "f_gain": (follower["gain_a"] + follower["gain_b"]) / 2,
        "trip_fall": comp["fall"] - lag,
        "hyst": comp["fall"] - comp["rise"] - 2 * lag,
        "comp_rate": rate,
        "comp_slope": slope,
        "envf_gain": envf_gain,
        "envf_offset": envf_offset,
        "c_envf": C_ENVF,
        "envf_droop": path["droop"],
        "coupling": path["coupling"],
        "tau_lag": path["tau"],
        "vmd": path["vmd"],
        "v_deep": path["v_deep"] - deep_lag,
        "v_ret": path["v_ret"] - ret_lag,
        "kick_deep": path["kick_deep"] / decayed,
        "kick_ret": path["kick_ret"] / decayed,
        "det_rate": DET_RATE,
        "det_slope": DET_SLOPE,
    }


def model_lines(values):
    card_line = ".model chan nutask_channel " + " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return [f".param vdd = {values['vdd']:.9g}", card_line, ".control", f"pre_osdi {OSDI}", ".endc"]


def model_trips(folder, values):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI}: no compiled model (make model)")
    run(folder, "model.sp", model_lines(values), with_kit=False)
    data = read_columns(folder / "model.txt", ("time", "a", "vb", "fmi"))
    return extract.trip_points("model.txt", data["time"], data["a"] - data["vb"], data["fmi"],
                               values["vdd"], REST_AT, RAMP_START)


# The steps are those of comparator_step.sp, less the followers' gain, so
# that the model's comparator sees the same overdrive as the circuit's did.
def model_delays(folder, values, comp):
    large, small = OVERDRIVES
    gain = values["f_gain"]
    steps = params(fall10=-(comp["fall"] + large) / gain, rise10=(-comp["rise"] + large) / gain,
                   fall3=-(comp["fall"] + small) / gain)
    run(folder, "model_step.sp", model_lines(values) + steps, with_kit=False)
    data = read_columns(folder / "model_step.txt", ("time", "fmi"))
    steps = [(5e-6 + STEP_EDGE / 2, -1), (10e-6 + STEP_EDGE / 2, +1), (30e-6 + STEP_EDGE / 2, -1)]
    fall10, _, fall3 = extract.delays("model_step.txt", data["time"], data["fmi"], values["vdd"], steps)
    return fall10, fall3


# The model on the release path's timeline, read as the block was
def model_release(folder, values):
    run(folder, "release_model.sp", model_lines(values) + params(rate=RATE, **FIELD), with_kit=False)
    data = read_columns(folder / "release_model.txt", ("time", "antenna", "envf", "d", "deep", "ret"))
    data["lag"] = data["d"] - values["vmd"]
    return release_figures("release_model.txt", data, 0.5)


# The model's detectors see its own ripple and its ENVF misses the block's by
# the diode's shape, by a few millivolts each. One run on the same timeline
# measures what it missed, and the card is moved by that.
def trim_release(values, path, check):
    trimmed = dict(values)
    slope = ((check["env_high"] - path["env_high"]) - (check["env_low"] - path["env_low"])) / \
        (path["peak_high"] - path["peak_low"])
    trimmed["envf_gain"] = values["envf_gain"] - slope
    trimmed["envf_offset"] = values["envf_offset"] + check["env_low"] - path["env_low"] - slope * path["peak_low"]
    for name in ("v_deep", "v_ret"):
        trimmed[name] = values[name] + path[name] - check[name]
    for name in ("kick_deep", "kick_ret"):
        trimmed[name] = values[name] * path[name] / check[name]
    return trimmed


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run through signoff sim or signoff run")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number ({os.environ['SIGNOFF_VDD']!r})") from None
    return Path(os.environ["SIGNOFF_DIR"]), vdd


def measure(folder, vdd):
    blocks = {"follower": followers(folder)}
    blocks["comparator"] = comparator(folder, vdd, blocks["follower"]["inn_level"])
    blocks["hpf"] = hpf(folder)
    blocks["rectifier"] = rectifier(folder)
    blocks["release"] = release(folder, vdd)
    circuit = channel(folder, vdd)
    values = card(vdd, blocks)
    model, blocks["model_rise"] = model_trips(folder, values)
    blocks["model_delays"] = model_delays(folder, values, blocks["comparator"])
    values = trim_release(values, blocks["release"], model_release(folder, values))
    blocks["model_release"] = model_release(folder, values)
    return blocks, values, circuit, model


def figures(blocks, values, circuit, model):
    follower, comp = blocks["follower"], blocks["comparator"]
    path, check = blocks["release"], blocks["model_release"]
    return {
        "trip_err_mv": abs(model - circuit) * 1e3,
        "circuit_trip_mv": circuit * 1e3,
        "model_trip_mv": model * 1e3,
        "comp_trip_mv": comp["fall"] * 1e3,
        "comp_hyst_mv": (comp["fall"] - comp["rise"]) * 1e3,
        "model_hyst_mv": (model - blocks["model_rise"]) * values["f_gain"] * 1e3,
        "comp_delay10_us": comp["fall10"] * 1e6,
        "comp_delay3_us": comp["fall3"] * 1e6,
        "comp_rise10_us": comp["rise10"] * 1e6,
        "model_delay10_us": blocks["model_delays"][0] * 1e6,
        "model_delay3_us": blocks["model_delays"][1] * 1e6,
        "comp_rate_per_us": values["comp_rate"] * 1e-6,
        "comp_slope_mv": values["comp_slope"] * 1e3,
        "follower_gain": values["f_gain"],
        "follower_gain_a": follower["gain_a"],
        "follower_gain_b": follower["gain_b"],
        "follower_offset_mv": follower["offset"] * 1e3,
        "rc_us": values["rc"] * 1e6,
        "hpf_band": values["hpf_band"],
        "rect_gain": values["rect_gain"],
        "droop_mv_per_us": values["droop"] * 1e-3,
        "envf_weak_v": path["env_low"],
        "envf_strong_v": path["env_high"],
        "envf_gain": path["gain"],
        "envf_offset_v": path["offset"],
        "envf_droop_mv_per_us": path["droop"] * 1e-3,
        "coupling": path["coupling"],
        "tau_lag_us": path["tau"] * 1e6,
        "vmd_v": path["vmd"],
        "v_deep_mv": path["v_deep"] * 1e3,
        "v_ret_mv": path["v_ret"] * 1e3,
        "v_deep_string_mv": path["deep_string"] * 1e3,
        "v_ret_string_mv": path["ret_string"] * 1e3,
        "kick_deep_mv": path["kick_deep"] * 1e3,
        "kick_ret_mv": path["kick_ret"] * 1e3,
        "ripple_mv": path["ripple"] * 1e3,
        "model_envf_weak_v": check["env_low"],
        "model_envf_strong_v": check["env_high"],
        "model_envf_droop_mv_per_us": check["droop"] * 1e-3,
        "model_coupling": check["coupling"],
        "model_tau_lag_us": check["tau"] * 1e6,
        "model_v_deep_mv": check["v_deep"] * 1e3,
        "model_v_ret_mv": check["v_ret"] * 1e3,
        "model_kick_deep_mv": check["kick_deep"] * 1e3,
        "model_kick_ret_mv": check["kick_ret"] * 1e3,
        "model_ripple_mv": check["ripple"] * 1e3,
    }


def main():
    try:
        folder, vdd = environment()
        blocks, values, circuit, model = measure(folder, vdd)
    except (BenchError, DataError) as error:
        print(f"error: {error}")
        print(f"error: {error}", file=sys.stderr)
        return 1

    (folder / CARD_FILE).write_text(json.dumps(values, indent=2) + "\n")
    for name, value in figures(blocks, values, circuit, model).items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
