# ==============================================================================
# extract.py  block figures for the channel model
# ==============================================================================

import numpy as np
from scipy.optimize import brentq, curve_fit

from nutask.wrdata import DataError

LOOKBACK_FAR  = 4e-6       # input read this long before an FMI edge
LOOKBACK_NEAR = 2e-6       # and this long, for the straight-line extrapolation
RAIL_SHARE    = 0.95       # a detector output rests above this share of its supply


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(time, values, level):
    """Times of every crossing of level, and +1 for rising or -1 for falling."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    low, high = values[index], values[index + 1]
    fraction = (level - low) / (high - low)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def value_at(name, time, values, when):
    if when < time[0] or when > time[-1]:
        raise DataError(f"{name}: no sample at {when * 1e6:.2f} us "
                        f"(data cover {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us)")
    return float(np.interp(when, time, values))


def first_edge(name, time, fmi, level, direction, after):
    times, senses = crossings(time, fmi, level)
    chosen = times[(senses == direction) & (times > after)]
    if chosen.size == 0:
        kind = "rise" if direction > 0 else "fall"
        raise DataError(f"{name}: no FMI {kind} after {after * 1e6:.2f} us")
    return float(chosen[0])


# The comparator's hysteresis switch kicks its input at the edge, so the input
# at the edge is extrapolated from the two points before it.
def input_before(name, time, values, edge):
    far = value_at(name, time, values, edge - LOOKBACK_FAR)
    near = value_at(name, time, values, edge - LOOKBACK_NEAR)
    return 2 * near - far


# ------------------------------------------------------------------------------
# Trip points on a slow ramp
# ------------------------------------------------------------------------------

def falling_trip(name, time, values, fmi, vdd, rest_at, ramp_start):
    """Falling trip point (V), value at rest less value at the edge, and the edge time."""
    level = vdd / 2
    if value_at(name, time, fmi, ramp_start) < level:
        raise DataError(f"{name}: FMI is low when the ramp starts at {ramp_start * 1e6:.2f} us")
    fall = first_edge(name, time, fmi, level, -1, ramp_start)
    rest = value_at(name, time, values, rest_at)
    return rest - input_before(name, time, values, fall), fall


def trip_points(name, time, values, fmi, vdd, rest_at, ramp_start):
    """Falling and rising trip points (V): value at rest less value at the edge."""
    fall_trip, fall = falling_trip(name, time, values, fmi, vdd, rest_at, ramp_start)
    rise = first_edge(name, time, fmi, vdd / 2, +1, fall)
    rise_trip = value_at(name, time, values, rest_at) - input_before(name, time, values, rise)
    return fall_trip, rise_trip


# ------------------------------------------------------------------------------
# Comparator delay
# ------------------------------------------------------------------------------

def delays(name, time, fmi, vdd, steps):
    """Time from each (step time, direction) to the next FMI edge of that direction."""
    level = vdd / 2
    results = []
    for when, direction in steps:
        edge = first_edge(name, time, fmi, level, direction, when)
        later = [other for other, _ in steps if other > when]
        if later and edge > min(later):
            raise DataError(f"{name}: no FMI edge between the step at {when * 1e6:.2f} us and the next")
        results.append(edge - when)
    return results


# The output state y of the model swings from near 1 to the middle at a rate
# comp_rate * tanh(overdrive / comp_slope), so each delay is swing over that rate.
# Two delays at two overdrives give both constants.
def fit_integrator(delay_large, delay_small, large=10e-3, small=3e-3, swing=0.48):
    if not (delay_large > 0 and delay_small > 0):
        raise DataError(f"comparator delays must be positive (got {delay_large:.3g} s and {delay_small:.3g} s)")
    ratio = delay_small / delay_large
    if not 1 < ratio < large / small:
        raise DataError(f"comparator delays at {large * 1e3:g} and {small * 1e3:g} mV have a ratio of "
                        f"{ratio:.3f}, outside 1 to {large / small:.3f}, which a tanh cannot fit")

    def mismatch(log_slope):
        slope = np.exp(log_slope)
        return np.tanh(large / slope) / np.tanh(small / slope) - ratio

    slope = float(np.exp(brentq(mismatch, np.log(small * 1e-3), np.log(large * 1e3))))
    rate = swing / (delay_large * np.tanh(large / slope))
    return rate, slope


# On a slow ramp the state leaves its wall only once the overdrive changes sign,
# and reaches the middle after rate * slope_in * t**2 / (2 * slope) = swing, so
# the trip read at the FMI edge lies beyond the threshold by this much (V).
def ramp_lag(rate, slope, ramp, swing=0.48):
    return float(np.sqrt(2 * swing * slope * ramp / rate))


# ------------------------------------------------------------------------------
# Follower gain
# ------------------------------------------------------------------------------

def follower_figures(name, time, a, vb, inp, inn, rest_at, a_at, vb_at):
    """Gain A to INP and VB to INN from steps, INN at rest and the offset at rest."""
    def at(values, when):
        return value_at(name, time, values, when)

    a_step = at(a, a_at) - at(a, rest_at)
    vb_step = at(vb, vb_at) - at(vb, a_at)
    if abs(a_step) < 1e-4 or abs(vb_step) < 1e-4:
        raise DataError(f"{name}: the A or VB step is missing ({a_step * 1e3:.3f} and {vb_step * 1e3:.3f} mV)")
    gain_a = (at(inp, a_at) - at(inp, rest_at)) / a_step
    gain_b = (at(inn, vb_at) - at(inn, a_at)) / vb_step
    return {
        "gain_a": gain_a,
        "gain_b": gain_b,
        "inn_level": at(inn, rest_at),
        "offset": at(inp, rest_at) - at(inn, rest_at),
    }


# ------------------------------------------------------------------------------
# Filter corner
# ------------------------------------------------------------------------------

def filter_corner(name, frequency, gain, band_at=1e6):
    """Passband gain at band_at and time constant from the -3 dB frequency (s)."""
    if frequency.size < 3 or (np.diff(frequency) <= 0).any():
        raise DataError(f"{name}: frequencies do not increase")
    band = float(np.interp(np.log(band_at), np.log(frequency), gain))
    edge = band / np.sqrt(2)
    below = np.flatnonzero(gain < edge)
    if below.size == 0 or below[-1] + 1 >= frequency.size or gain[0] >= edge:
        raise DataError(f"{name}: the gain never crosses {edge:.3f} from below")
    index = below[-1]
    fraction = (edge - gain[index]) / (gain[index + 1] - gain[index])
    corner = float(np.exp(np.log(frequency[index]) + fraction *
                          (np.log(frequency[index + 1]) - np.log(frequency[index]))))
    return band, 1 / (2 * np.pi * corner)


# ------------------------------------------------------------------------------
# Rectifier
# ------------------------------------------------------------------------------

def rectifier_figures(name, time, antenna, env, low, high, droop_window):
    """Incremental gain and offset between two carrier levels, and the droop (V/s).

    low and high are (start, stop) windows of settled carrier, each many carrier
    periods long; droop_window lies after the carrier stops."""
    levels = []
    for start, stop in (low, high):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise DataError(f"{name}: too few samples from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        peak = float(np.abs(antenna[inside]).max())
        levels.append((peak, float(env[inside].mean())))
    (peak_low, env_low), (peak_high, env_high) = levels
    if peak_high - peak_low < 1e-3:
        raise DataError(f"{name}: the two carrier levels differ by {(peak_high - peak_low) * 1e3:.3f} mV")
    gain = (env_high - env_low) / (peak_high - peak_low)
    offset = gain * peak_high - env_high

    droop = droop_rate(name, time, antenna, env, droop_window)
    return {"gain": gain, "offset": offset, "droop": droop, "peak": peak_high, "env": env_high}


# ------------------------------------------------------------------------------
# Release path
# ------------------------------------------------------------------------------

def window_mean(name, time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise DataError(f"{name}: too few samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return float(values[inside].mean())


def period_means(name, time, values, start, stop, period):
    """Mean of values over each whole period from start to stop, at the period centres."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise DataError(f"{name}: no whole period from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    edges = start + period * np.arange(count + 1)
    centres = (edges[:-1] + edges[1:]) / 2
    means = np.array([window_mean(name, time, values, low, high) for low, high in zip(edges[:-1], edges[1:])])
    return centres, means


# The peak is taken from the antenna's RMS over whole periods, which a coarse
# time step does not bias as it biases the largest sample.
def envelope_line(name, time, antenna, envf, low, high, period):
    """Gain and offset of ENVF = gain * peak - offset from two windows of steady carrier."""
    levels = []
    for start, stop in (low, high):
        stop = start + period * np.floor((stop - start) / period)
        inside = (time >= start) & (time < stop)
        if inside.sum() < 10:
            raise DataError(f"{name}: too few samples from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        levels.append((float(np.sqrt(2 * np.mean(antenna[inside] ** 2))), float(envf[inside].mean())))
    (peak_low, env_low), (peak_high, env_high) = levels
    if peak_high - peak_low < 0.1:
        raise DataError(f"{name}: the two carrier peaks differ by {(peak_high - peak_low) * 1e3:.1f} mV")
    gain = (env_high - env_low) / (peak_high - peak_low)
    if not 0 < gain <= 1:
        raise DataError(f"{name}: ENVF gain of {gain:.3f} is outside 0 to 1")
    return {"gain": gain, "offset": gain * peak_high - env_high, "peak_low": peak_low, "peak_high": peak_high,
            "env_low": env_low, "env_high": env_high}


def droop_rate(name, time, antenna, values, window):
    """Fall rate (V/s) of values in a window with no carrier."""
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise DataError(f"{name}: too few samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    if np.abs(antenna[inside]).max() > 0.1:
        raise DataError(f"{name}: the carrier is still on in the droop window")
    droop = -float(np.polyfit(time[inside], values[inside], 1)[0])
    if droop <= 0:
        raise DataError(f"{name}: the envelope rises with no carrier ({-droop * 1e-6:.3f} V/us)")
    return droop


def lag_decay(name, time, lag, envf, step, before, window, period):
    """Coupling and time constant of the lagging copy after a small step of ENVF.

    lag is D less its rest level; after the step at step it decays as
    base + amplitude * exp(-(t - step) / tau). The part of D left from before the
    step decays alike and is taken off the amplitude. The coupling is what remains
    over the step of ENVF, from its means in before and at the end of window."""
    centres, means = period_means(name, time, lag, window[0], window[1], period)
    if centres.size < 8:
        raise DataError(f"{name}: too few periods to fit the decay of D")
    rise = window_mean(name, time, envf, window[1] - 20 * period, window[1]) - \
        window_mean(name, time, envf, before[0], before[1])
    if abs(rise) < 5e-3:
        raise DataError(f"{name}: ENVF moved by {rise * 1e3:.2f} mV at the step, too little to couple")

    def decay(t, base, amplitude, tau):
        return base + amplitude * np.exp(-(t - step) / tau)

    guess = (means[-1], means[0] - means[-1], (window[1] - window[0]) / 3)
    try:
        (base, amplitude, tau), _ = curve_fit(decay, centres, means, p0=guess, maxfev=2000)
    except RuntimeError:
        raise DataError(f"{name}: D does not decay after the step at {step * 1e6:.2f} us") from None
    if not 0 < tau < 10 * (window[1] - window[0]):
        raise DataError(f"{name}: D decays with a time constant of {tau * 1e6:.3g} us, outside the window")

    # what D held, from its mean over the 12 periods that end a period before the step
    held = (window_mean(name, time, lag, step - 13 * period, step - period) - base) * np.exp(-7 * period / tau)
    coupling = (amplitude - held) / rise
    if not 0 < coupling < 1:
        raise DataError(f"{name}: coupling of {coupling:.3f} onto D is outside 0 to 1")
    return {"coupling": coupling, "tau": float(tau), "base": float(base), "step": rise}


# The kick also moves ENVF, which the carrier then restores, so the kick is read
# once ENVF has settled. It starts as soon as the output leaves its rail, which an
# extracted output does well ahead of its mid-level crossing, so D's mean is read
# before the output starts to move.
def detector_trip(name, time, lag, signal, level, after, period, guard=15e-9, settle=0.3e-6):
    """D less its rest where an active-low detector output asserts, the kick it gives D
    and the slope of D just before.

    The trip is D's mean over the period that ends guard before the output leaves its
    rail, carried on to the edge along the slope. The kick is the change of that mean from
    there to a period that starts settle after the edge, less the slope's part."""
    times, senses = crossings(time, signal, level)
    chosen = times[(senses < 0) & (times > after)]
    if chosen.size == 0:
        raise DataError(f"{name}: the detector never asserts after {after * 1e6:.2f} us")
    edge = float(chosen[0])
    resting = (time < edge) & (signal >= RAIL_SHARE * 2 * level)
    if not resting.any():
        raise DataError(f"{name}: the detector output never rests at its rail before {edge * 1e6:.2f} us")
    lead = edge - float(time[resting][-1]) + guard
    before = window_mean(name, time, lag, edge - lead - period, edge - lead)
    earlier = window_mean(name, time, lag, edge - lead - 2 * period, edge - lead - period)
    later = window_mean(name, time, lag, edge + settle, edge + settle + period)
    slope = (before - earlier) / period
    kick = later - before - slope * (settle + lead + period)
    return {"edge": edge, "trip": before + slope * (lead + period / 2), "kick": kick, "slope": slope}
