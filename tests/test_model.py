# ==============================================================================
# test_model.py  model figures, frames and pause check on synthetic runs
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nutask import extract, iso15693, model, sweep, sweep_report
from nutask.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.8


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# The servo ramp: rest, a lead of 26 mV, a fall at 200 V/s to -35 mV and back.
# FMI falls once the input is below -fall and rises once it is above -rise,
# each after a delay. Each edge kicks the input by 1 mV, fading in 0.5 us.
def ramp_run(fall=10e-3, rise=6e-3, delay=0.2e-6, kick=1e-3):
    time = np.arange(0, 700e-6, 0.1e-6)
    ramp = np.interp(time, [0, 5e-6, 6e-6, 25e-6, 330e-6, 340e-6, 645e-6],
                     [0, 0, 26e-3, 26e-3, -35e-3, -35e-3, 26e-3])
    low = np.zeros_like(time, dtype=bool)
    state = False
    pending = None
    edges = []
    for index, value in enumerate(ramp):
        wanted = value < -fall if not state else not value > -rise
        if wanted != state and pending is None:
            pending = time[index] + delay
        if pending is not None and time[index] >= pending:
            state, pending = not state, None
            edges.append((time[index], -1 if state else 1))
        low[index] = state
    values = ramp.copy()
    for when, sense in edges:
        after = time >= when
        values[after] += sense * kick * np.exp(-(time[after] - when) / 0.5e-6)
    return time, values, np.where(low, 0.0, VDD)


# ------------------------------------------------------------------------------
# Trip points and delays
# ------------------------------------------------------------------------------

def test_trip_points_known_answer():
    time, values, fmi = ramp_run()
    fall, rise = extract.trip_points("ramp", time, values, fmi, VDD, 4e-6, 25e-6)
    # the delay at 200 V/s adds 0.04 mV beyond each trip
    assert fall == pytest.approx(10.04e-3, abs=0.05e-3)
    assert rise == pytest.approx(5.96e-3, abs=0.05e-3)


@pytest.mark.parametrize("fall, rise", [(12e-3, 5e-3), (5e-3, 2e-3)])
def test_trip_points_follow_the_input(fall, rise):
    time, values, fmi = ramp_run(fall, rise, delay=0)
    found = extract.trip_points("ramp", time, values, fmi, VDD, 4e-6, 25e-6)
    assert found == pytest.approx((fall, rise), abs=0.05e-3)


def test_trip_point_is_rest_less_edge():
    time, values, fmi = ramp_run()
    fall, _ = extract.trip_points("ramp", time, values + 0.5, fmi, VDD, 4e-6, 25e-6)
    assert fall == pytest.approx(10.04e-3, abs=0.05e-3)


def test_fmi_low_at_ramp_start_fails():
    time, values, _ = ramp_run()
    with pytest.raises(DataError, match="FMI is low when the ramp starts"):
        extract.trip_points("ramp", time, values, np.zeros_like(time), VDD, 4e-6, 25e-6)


def test_no_fall_fails():
    time, values, _ = ramp_run()
    with pytest.raises(DataError, match="no FMI fall"):
        extract.trip_points("ramp", time, values, np.full_like(time, VDD), VDD, 4e-6, 25e-6)


def test_delays_known_answer():
    time = np.arange(0, 40e-6, 1e-9)
    fmi = np.full_like(time, VDD)
    fmi[(time > 5.15e-6) & (time < 10.18e-6)] = 0
    fmi[time > 30.3e-6] = 0
    found = extract.delays("steps", time, fmi, VDD, [(5e-6, -1), (10e-6, +1), (30e-6, -1)])
    assert found == pytest.approx([0.15e-6, 0.18e-6, 0.3e-6], abs=2e-9)


def test_delay_missing_edge_fails():
    time = np.arange(0, 40e-6, 1e-9)
    fmi = np.full_like(time, VDD)
    fmi[time > 30.3e-6] = 0
    with pytest.raises(DataError, match="no FMI edge between"):
        extract.delays("steps", time, fmi, VDD, [(5e-6, -1), (30e-6, -1)])


# ------------------------------------------------------------------------------
# Integrator fit
# ------------------------------------------------------------------------------

def test_fit_integrator_recovers_its_constants():
    rate, slope, swing = 3.3e6, 5.6e-3, 0.48
    large = swing / (rate * np.tanh(10e-3 / slope))
    small = swing / (rate * np.tanh(3e-3 / slope))
    assert extract.fit_integrator(large, small) == pytest.approx((rate, slope), rel=1e-6)


def test_fit_integrator_halves_rate_with_doubled_delays():
    rate, _ = extract.fit_integrator(0.155e-6, 0.3e-6)
    half, _ = extract.fit_integrator(0.31e-6, 0.6e-6)
    assert half == pytest.approx(rate / 2, rel=1e-6)


@pytest.mark.parametrize("large, small", [(0.3e-6, 0.15e-6), (0.1e-6, 0.5e-6), (-0.1e-6, 0.3e-6)])
def test_fit_integrator_rejects_impossible_delays(large, small):
    with pytest.raises(DataError):
        extract.fit_integrator(large, small)


def test_ramp_lag_known_answer():
    assert extract.ramp_lag(3.28e6, 5.6e-3, 200) == pytest.approx(0.5727e-3, rel=1e-3)


# ------------------------------------------------------------------------------
# Follower, filter and rectifier
# ------------------------------------------------------------------------------

def test_follower_figures_known_answer():
    time = np.arange(0, 60e-6, 0.1e-6)
    a = 0.5 + np.where(time > 20e-6, 10e-3, 0)
    vb = 0.5 + np.where(time > 40e-6, 10e-3, 0)
    inp = 0.45 + 0.99 * (a - 0.5)
    inn = 0.45 - 0.3e-3 + 0.98 * (vb - 0.5)
    found = extract.follower_figures("pair", time, a, vb, inp, inn, 18e-6, 38e-6, 58e-6)
    assert found["gain_a"] == pytest.approx(0.99)
    assert found["gain_b"] == pytest.approx(0.98)
    assert found["offset"] == pytest.approx(0.3e-3)
    assert found["inn_level"] == pytest.approx(0.4497)


def test_filter_corner_known_answer():
    frequency = np.logspace(2, 7, 501)
    rc = 34e-6
    s = 2j * np.pi * frequency * rc
    gain = 0.99 * np.abs(s / (1 + s))
    band, found = extract.filter_corner("ac", frequency, gain)
    assert band == pytest.approx(0.99, rel=1e-3)
    assert found == pytest.approx(rc, rel=2e-3)


def test_filter_corner_with_no_crossing_fails():
    frequency = np.logspace(2, 7, 101)
    with pytest.raises(DataError, match="never crosses"):
        extract.filter_corner("ac", frequency, np.ones_like(frequency))


def test_rectifier_figures_known_answer():
    time = np.arange(0, 30e-6, 1e-9)
    peak = np.where(time < 15e-6, 1.95, 2.05)
    peak[time > 25e-6] = 0
    antenna = peak * np.sin(2 * np.pi * 13.56e6 * time)
    env = 0.8 * peak - 0.45
    after = time > 25e-6
    env[after] = 0.8 * 2.05 - 0.45 - 50e3 * (time[after] - 25e-6)
    found = extract.rectifier_figures("rect", time, antenna, env, (10e-6, 15e-6), (20e-6, 25e-6),
                                      (26e-6, 28e-6))
    assert found["gain"] == pytest.approx(0.8, rel=2e-3)
    assert found["droop"] == pytest.approx(50e3, rel=1e-3)
    assert found["offset"] == pytest.approx(0.45, abs=2e-3)


def test_rectifier_with_carrier_in_droop_window_fails():
    time = np.arange(0, 30e-6, 1e-9)
    antenna = np.where(time < 15e-6, 1.95, 2.05) * np.sin(2 * np.pi * 13.56e6 * time)
    env = 0.8 * np.abs(antenna).max() - 0.45 + np.zeros_like(time)
    with pytest.raises(DataError, match="carrier is still on"):
        extract.rectifier_figures("rect", time, antenna, env, (10e-6, 15e-6), (20e-6, 25e-6), (26e-6, 28e-6))


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

def test_servo_trip_reports_a_missing_column(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("time a vb\n0 0.5 0.5\n1e-6 0.5 0.5\n")
    with pytest.raises(DataError, match="no column fmi"):
        model.servo_trip(path, VDD)


def test_servo_trip_reads_the_fall_at_the_filter_output(tmp_path):
    time, values, fmi = ramp_run()
    path = tmp_path / "channel.txt"
    vb = np.full_like(time, 0.5)
    np.savetxt(path, np.column_stack([time, vb + values, vb, fmi]), header="time a vb fmi", comments="")
    assert model.servo_trip(path, VDD) == pytest.approx(10.04e-3, abs=0.05e-3)


def test_servo_trip_reports_garbled_data(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("time a vb fmi\n0 0.5 0.5 1.8\n1e-6 0.5 nonsense 1.8\n")
    with pytest.raises(DataError, match="cannot be read as numbers"):
        model.servo_trip(path, VDD)


def test_card_takes_the_model_lag_off_the_trip():
    blocks = {
        "follower": {"gain_a": 0.99, "gain_b": 0.98},
        "comparator": {"fall": 10e-3, "rise": 6e-3, "fall10": 0.155e-6, "fall3": 0.3e-6},
        "hpf": {"band": 0.99, "rc": 34e-6},
        "rectifier": {"gain": 0.85, "offset": 0.6, "peak": 2.05, "droop": 50e3},
        "release": PATH,
    }
    card = model.card(1.8, blocks)
    lag = extract.ramp_lag(card["comp_rate"], card["comp_slope"], model.RAMP_SLOPE)
    assert 0.3e-3 < lag < 1e-3
    assert card["trip_fall"] == pytest.approx(10e-3 - lag)
    assert card["hyst"] == pytest.approx(4e-3 - 2 * lag)
    assert card["f_gain"] == pytest.approx(0.985)
    assert 0 < card["rect_offset"] < 0.6
    # each detector threshold loses the model's own lag on its ramp, each kick its decay
    assert card["v_deep"] == pytest.approx(0.1 - extract.ramp_lag(model.DET_RATE, model.DET_SLOPE, 28e3))
    assert card["v_ret"] == pytest.approx(0.07 - extract.ramp_lag(model.DET_RATE, model.DET_SLOPE, 24e3))
    assert 0.065 < card["kick_deep"] < 0.065 * 1.2
    assert (card["coupling"], card["tau_lag"]) == (0.42, 3.7e-6)


def test_ngspice_failure_is_reported(tmp_path, monkeypatch):
    deck = tmp_path / "decks"
    deck.mkdir()
    (deck / "broken.sp").write_text("broken deck\nv1 a 0 1\nx1 a nosuchcell\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(model, "DECKS", deck)
    with pytest.raises(model.BenchError, match="ngspice failed"):
        model.run(tmp_path, "broken.sp", with_kit=False)


def test_bench_outside_signoff_fails_clearly():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "nutask.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stdout


# ------------------------------------------------------------------------------
# Frames
# ------------------------------------------------------------------------------

def test_frame_pause_positions():
    # SOF pauses at slots 0 and 5; symbol 00 at slot 1, 11 at slot 7; EOF at slot 2
    assert iso15693.pause_cycles([0b11000000]) == [0, 640, 1024 + 128, 2 * 1024 + 128, 3 * 1024 + 128,
                                                   4 * 1024 + 7 * 128, 5 * 1024 + 2 * 128]


def test_frame_sends_least_significant_pair_first():
    assert iso15693.pause_cycles([0b00000001])[2] == 1024 + 3 * 128
    assert iso15693.pause_cycles([0b01000000])[2] == 1024 + 128


def test_frame_length():
    assert iso15693.frame_cycles([1, 2, 3]) / 13.56e6 == pytest.approx(75.52e-6 * 13.5, rel=1e-3)


# ------------------------------------------------------------------------------
# Pause check
# ------------------------------------------------------------------------------

def frame_fmi(pauses, widths, delay=1e-6, extra=()):
    time = np.arange(pauses[0] - 60e-6, pauses[-1] + 60e-6, 10e-9)
    fmi = np.full_like(time, VDD)
    for start, width in zip(pauses, widths):
        fmi[(time >= start + delay) & (time < start + delay + width)] = 0
    for start, width in extra:
        fmi[(time >= start) & (time < start + width)] = 0
    return time, fmi


PAUSES = [400e-6, 447.2e-6, 484.96e-6, 503.84e-6]


def test_clean_frame_passes():
    time, fmi = frame_fmi(PAUSES, [9.44e-6] * 4)
    result = sweep.check_frame(time, fmi, VDD, PAUSES)
    assert result["passed"]
    assert (result["seen"], result["lows"]) == (4, 4)
    assert result["low_min_us"] == pytest.approx(9.44, abs=0.02)


@pytest.mark.parametrize("widths", [[9.44e-6, 7.8e-6, 9.44e-6, 9.44e-6], [9.44e-6, 9.44e-6, 11.1e-6, 9.44e-6]])
def test_short_or_long_low_fails(widths):
    time, fmi = frame_fmi(PAUSES, widths)
    result = sweep.check_frame(time, fmi, VDD, PAUSES)
    assert not result["passed"]
    assert result["low_min_us"] == pytest.approx(min(widths) * 1e6, abs=0.02)
    assert result["low_max_us"] == pytest.approx(max(widths) * 1e6, abs=0.02)


def test_missing_pause_fails():
    time, fmi = frame_fmi(PAUSES[:2] + PAUSES[3:], [9.44e-6] * 3)
    result = sweep.check_frame(time, fmi, VDD, PAUSES)
    assert not result["passed"]
    assert result["seen"] == 3
    assert any("pause 3" in reason for reason in result["reasons"])


def test_extra_low_fails():
    time, fmi = frame_fmi(PAUSES, [9.44e-6] * 4, extra=[(430e-6, 2e-6)])
    result = sweep.check_frame(time, fmi, VDD, PAUSES)
    assert not result["passed"]
    assert result["extra"] == 1


def test_inverted_fmi_fails():
    time, fmi = frame_fmi(PAUSES, [9.44e-6] * 4)
    result = sweep.check_frame(time, VDD - fmi, VDD, PAUSES)
    assert not result["passed"]


# ------------------------------------------------------------------------------
# Silicon RC of the sweep
# ------------------------------------------------------------------------------

def test_silicon_rc_follows_the_resistor_drift():
    card = {"rc": 40e-6, "tau_lag": 4e-6, "f_gain": 0.99}
    cold = sweep.silicon_card(card, -20.0)
    hot = sweep.silicon_card(card, 85.0)
    # -2.5e-3/K: 47 K below 27 C raises R by 11.75%, 58 K above lowers it by 14.5%
    assert cold["rc"] == pytest.approx(44.7e-6, rel=1e-6)
    assert hot["rc"] == pytest.approx(34.2e-6, rel=1e-6)
    assert (cold["tau_lag"], hot["tau_lag"]) == pytest.approx((4.47e-6, 3.42e-6), rel=1e-6)
    assert sweep.silicon_card(card, 27.0)["rc"] == card["rc"]
    assert cold["f_gain"] == card["f_gain"] and card["rc"] == 40e-6


# ------------------------------------------------------------------------------
# Release path
# ------------------------------------------------------------------------------

CARRIER = 13.56e6
STEP    = 2e-9

# The peak of release_field.spice over its timeline (s, V)
FIELD_POINTS = [(0, 0), (1e-6, 2.0), (22e-6, 2.0), (22.02e-6, 2.08), (31.5e-6, 2.08), (31.52e-6, 0),
                (31.9e-6, 0), (31.92e-6, 2.08), (33e-6, 2.08), (37e-6, 2.68), (37.02e-6, 3.3),
                (55e-6, 3.3), (59e-6, 2.7)]


# A release block with no ripple: ENVF charges at once to gain * peak - offset
# and droops at droop; D takes coupling times each step of ENVF and relaxes
# with tau; DEEP and RET, active low, kick D by their kicks as they set and
# clear. Thresholds are on D, V.
def release_run(gain=0.87, offset=0.79, droop=0.76e6, coupling=0.42, tau=3.7e-6, v_deep=0.1, v_ret=0.07,
                kick_deep=0.07, kick_ret=0.08):
    time = np.arange(0, 59e-6, STEP)
    peak = np.interp(time, *zip(*FIELD_POINTS))
    envf = np.zeros_like(time)
    lag = np.zeros_like(time)
    deep = np.full_like(time, VDD)
    ret = np.full_like(time, VDD)
    level, d, deep_set, ret_set = 0.0, 0.0, False, False
    for n in range(1, time.size):
        target = max(gain * peak[n] - offset, 0.0)
        new = target if target > level else max(level - droop * STEP, target)
        d += coupling * (new - level) - d * STEP / tau
        level = new
        if deep_set != (d < -v_deep):
            deep_set = not deep_set
            d += -kick_deep if deep_set else kick_deep
        if ret_set != (d > v_ret):
            ret_set = not ret_set
            d += kick_ret if ret_set else -kick_ret
        envf[n], lag[n] = level, d
        deep[n] = 0.0 if deep_set else VDD
        ret[n] = 0.0 if ret_set else VDD
    antenna = peak * np.sin(2 * np.pi * CARRIER * time)
    return {"time": time, "antenna": antenna, "envf": envf, "lag": lag, "deep": deep, "ret": ret}


@pytest.fixture(scope="module")
def release_data():
    return release_run()


def test_release_figures_known_answer(release_data):
    found = model.release_figures("release", release_data, VDD / 2)
    assert found["gain"] == pytest.approx(0.87, rel=2e-3)
    assert found["offset"] == pytest.approx(0.79, abs=3e-3)
    assert found["droop"] == pytest.approx(0.76e6, rel=1e-3)
    assert found["coupling"] == pytest.approx(0.42, rel=1e-2)
    assert found["tau"] == pytest.approx(3.7e-6, rel=1e-2)
    assert found["v_deep"] == pytest.approx(0.1, abs=1e-3)
    assert found["v_ret"] == pytest.approx(0.07, abs=1e-3)
    # each kick is read after settle and a half period of decay
    decayed = np.exp(-(model.KICK_SETTLE + model.PERIOD / 2) / 3.7e-6)
    assert found["kick_deep"] == pytest.approx(0.07 * decayed, abs=2e-3)
    assert found["kick_ret"] == pytest.approx(0.08 * decayed, abs=2e-3)


@pytest.mark.parametrize("v_deep, v_ret", [(0.115, 0.06), (0.085, 0.09)])
def test_release_thresholds_follow_the_block(v_deep, v_ret):
    found = model.release_figures("release", release_run(v_deep=v_deep, v_ret=v_ret), VDD / 2)
    assert (found["v_deep"], found["v_ret"]) == pytest.approx((v_deep, v_ret), abs=1e-3)


def test_release_coupling_and_decay_follow_the_block():
    found = model.release_figures("release", release_run(coupling=0.3, tau=5e-6), VDD / 2)
    assert found["coupling"] == pytest.approx(0.3, rel=1e-2)
    assert found["tau"] == pytest.approx(5e-6, rel=1e-2)


def test_release_with_swapped_detectors_fails(release_data):
    swapped = dict(release_data, deep=release_data["ret"], ret=release_data["deep"])
    with pytest.raises(DataError, match="must be positive"):
        model.release_figures("release", swapped, VDD / 2)


def test_release_with_inverted_lag_fails(release_data):
    inverted = dict(release_data, lag=-release_data["lag"])
    with pytest.raises(DataError):
        model.release_figures("release", inverted, VDD / 2)


def test_release_with_a_silent_detector_fails(release_data):
    silent = dict(release_data, ret=np.full_like(release_data["ret"], VDD))
    with pytest.raises(DataError, match="never asserts"):
        model.release_figures("release", silent, VDD / 2)


def test_release_short_run_fails(release_data):
    short = {name: values[release_data["time"] < 40e-6] for name, values in release_data.items()}
    with pytest.raises(DataError):
        model.release_figures("release", short, VDD / 2)


def write_release(path, data, garble=None):
    columns = ["time", "antenna", "envf", "lag", "vmd", "deep_low", "ret_high", "deep", "ret"]
    rest = np.full_like(data["time"], 0.6)
    table = np.column_stack([data["time"], data["antenna"], data["envf"], data["lag"], rest, rest * 0 + 0.0965,
                             rest * 0 + 0.0652, data["deep"], data["ret"]])
    lines = [" ".join(columns)] + [" ".join(f"{value:.9g}" for value in row) for row in table]
    if garble is not None:
        lines[garble] = lines[garble].replace(lines[garble].split()[3], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")


def test_read_release_takes_the_strings_at_rest(tmp_path, release_data):
    path = tmp_path / "release_path.txt"
    write_release(path, release_data)
    found = model.read_release(path, VDD)
    assert found["vmd"] == pytest.approx(0.6)
    assert found["deep_string"] == pytest.approx(0.0965)
    assert found["ret_string"] == pytest.approx(0.0652)
    assert found["v_deep"] == pytest.approx(0.1, abs=1e-3)


def test_read_release_reports_garbled_data(tmp_path, release_data):
    path = tmp_path / "release_path.txt"
    write_release(path, release_data, garble=100)
    with pytest.raises(DataError, match="cannot be read as numbers"):
        model.read_release(path, VDD)


def test_read_release_reports_a_missing_file(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        model.read_release(tmp_path / "release_path.txt", VDD)


def test_lag_decay_known_answer_both_ways():
    time = np.arange(0, 40e-6, STEP)
    for sign in (1, -1):
        envf = 1.0 + np.where(time > 10e-6, sign * 0.07, 0.0)
        lag = np.where(time > 10e-6, sign * 0.4 * 0.07 * np.exp(-(time - 10e-6) / 3e-6), 0.0)
        found = extract.lag_decay("lag", time, lag, envf, 10e-6, (2e-6, 10e-6), (10.3e-6, 30e-6), 1 / CARRIER)
        assert found["coupling"] == pytest.approx(0.4, rel=1e-3)
        assert found["tau"] == pytest.approx(3e-6, rel=1e-3)
        assert found["step"] == pytest.approx(sign * 0.07, rel=1e-3)


def test_lag_decay_with_no_step_fails():
    time = np.arange(0, 40e-6, STEP)
    with pytest.raises(DataError, match="too little to couple"):
        extract.lag_decay("lag", time, np.zeros_like(time), np.ones_like(time), 10e-6, (2e-6, 10e-6),
                          (10.3e-6, 30e-6), 1 / CARRIER)


def test_detector_trip_reads_the_edge_and_kick():
    time = np.arange(0, 10e-6, 1e-9)
    lag = -30e3 * time
    edge = time > 4e-6
    lag[edge] -= 0.05
    signal = np.where(edge, 0.0, VDD)
    found = extract.detector_trip("ramp", time, lag, signal, VDD / 2, 1e-6, 1 / CARRIER)
    assert found["edge"] == pytest.approx(4e-6, abs=2e-9)
    assert found["trip"] == pytest.approx(-0.12, abs=0.2e-3)
    assert found["kick"] == pytest.approx(-0.05, abs=0.2e-3)
    assert found["slope"] == pytest.approx(-30e3, rel=2e-2)


def test_detector_trip_reads_d_before_a_slow_output_leaves_its_rail():
    # The output takes 150 ns from its rail to mid-level, and the kick starts with it.
    time = np.arange(0, 10e-6, 1e-9)
    start, swing = 4e-6, 0.3e-6
    lag = -30e3 * time
    lag -= 0.05 * np.clip((time - start) / swing, 0, 1)
    signal = VDD * (1 - np.clip((time - start) / swing, 0, 1))
    found = extract.detector_trip("slow", time, lag, signal, VDD / 2, 1e-6, 1 / CARRIER)
    assert found["edge"] == pytest.approx(start + swing / 2, abs=2e-9)
    assert found["kick"] == pytest.approx(-0.05, abs=1e-3)
    assert found["slope"] == pytest.approx(-30e3, rel=2e-2)


def test_detector_trip_without_a_resting_output_fails():
    time = np.arange(0, 10e-6, 1e-9)
    signal = np.where(time > 4e-6, 0.0, VDD / 2 + 0.1)
    with pytest.raises(DataError, match="never rests"):
        extract.detector_trip("flat", time, -30e3 * time, signal, VDD / 2, 1e-6, 1 / CARRIER)


def test_droop_rate_known_answer_and_carrier_check():
    time = np.arange(0, 2e-6, STEP)
    envf = 1.0 - 0.8e6 * time
    assert extract.droop_rate("droop", time, np.zeros_like(time), envf, (0.5e-6, 1.5e-6)) == \
        pytest.approx(0.8e6, rel=1e-6)
    with pytest.raises(DataError, match="carrier is still on"):
        extract.droop_rate("droop", time, np.sin(2 * np.pi * CARRIER * time), envf, (0.5e-6, 1.5e-6))
    with pytest.raises(DataError, match="rises"):
        extract.droop_rate("droop", time, np.zeros_like(time), 2 - envf, (0.5e-6, 1.5e-6))


def test_envelope_line_with_swapped_levels_fails():
    time = np.arange(0, 20e-6, STEP)
    peak = np.where(time < 10e-6, 3.3, 2.0)
    antenna = peak * np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(DataError, match="differ by"):
        extract.envelope_line("line", time, antenna, 0.87 * peak - 0.79, (1e-6, 9e-6), (11e-6, 19e-6), 1 / CARRIER)


# ------------------------------------------------------------------------------
# Release card
# ------------------------------------------------------------------------------

PATH = {"gain": 0.87, "offset": 0.79, "peak_low": 2.0, "peak_high": 3.3, "env_low": 0.95, "env_high": 2.081,
        "droop": 0.76e6, "coupling": 0.42, "tau": 3.7e-6, "vmd": 0.6, "v_deep": 0.1, "v_ret": 0.07,
        "kick_deep": 0.065, "kick_ret": 0.075, "deep_slope": 28e3, "ret_slope": 24e3}


def test_envelope_card_meets_both_levels_with_the_diode_drive():
    gain, offset = model.envelope_card(PATH)
    current = model.C_ENVF * PATH["droop"]
    for peak, level in ((2.0, 0.95), (3.3, 2.081)):
        assert gain * peak - offset - model.diode_drive(gain, peak, current) == pytest.approx(level, abs=1e-5)
    assert offset < PATH["offset"]


def test_trim_release_moves_the_card_by_the_miss():
    values = {"envf_gain": 0.875, "envf_offset": 0.756, "v_deep": 0.098, "v_ret": 0.069,
              "kick_deep": 0.07, "kick_ret": 0.08}
    check = dict(PATH, env_low=0.952, env_high=2.087, v_deep=0.0985, v_ret=0.0715, kick_deep=0.06, kick_ret=0.08)
    trimmed = model.trim_release(values, PATH, check)
    for peak, miss in ((2.0, 0.002), (3.3, 0.006)):
        moved = (values["envf_gain"] - trimmed["envf_gain"]) * peak + trimmed["envf_offset"] - values["envf_offset"]
        assert moved == pytest.approx(miss, abs=1e-9)
    # the model set DEEP short of the block and RET beyond it, so V_DEEP rises and V_RET falls
    assert trimmed["v_deep"] == pytest.approx(0.0995)
    assert trimmed["v_ret"] == pytest.approx(0.0675)
    assert trimmed["kick_deep"] == pytest.approx(0.07 * 0.065 / 0.06)
    assert trimmed["kick_ret"] == pytest.approx(0.08 * 0.075 / 0.08)
    assert values["v_deep"] == 0.098


def test_lag_decay_takes_off_what_d_held_before_the_step():
    time = np.arange(0, 40e-6, STEP)
    envf = 1.0 + np.where(time > 10e-6, 0.07, 0.0)
    held = 0.005 * np.exp(-(time - 10e-6) / 3e-6)
    lag = held + np.where(time > 10e-6, 0.4 * 0.07 * np.exp(-(time - 10e-6) / 3e-6), 0.0)
    found = extract.lag_decay("lag", time, lag, envf, 10e-6, (2e-6, 10e-6), (10.3e-6, 30e-6), 1 / CARRIER)
    assert found["coupling"] == pytest.approx(0.4, rel=5e-3)


# ------------------------------------------------------------------------------
# Sweep cases and page
# ------------------------------------------------------------------------------

def test_sweep_depths_at_both_fields():
    dips = {(field, label): dip for field, dip, label in sweep.DEPTHS}
    assert dips[("weak", "46%")] == pytest.approx(0.923, abs=1e-3)
    assert dips[("strong", "46%")] == pytest.approx(1.523, abs=1e-3)
    assert dips[("weak", "100%")] == 2.0 and dips[("strong", "100%")] == 3.3
    assert dips[("weak", "25 mV")] == 0.025 and dips[("strong", "400 mV")] == 0.4


def test_full_pause_takes_the_antenna_to_zero():
    line = sweep.envelope_lines(13.56e6, 3.3, 3.3)[0]
    values = [float(value) for value in line[line.index("(") + 1:-1].split()[1::2]]
    assert max(values) == 3.3 and min(values) == 0.0
    assert values.count(0.0) == 1 + 2 * len(sweep.pause_times(13.56e6))


def test_case_names_differ_by_field():
    names = {sweep.case_name("tt_1v80_27C", 13.56e6, field, label) for field, _, label in sweep.DEPTHS}
    assert len(names) == len(sweep.DEPTHS)
    assert "tt_1v80_27C_13560k_strong_46pc" in names


def summary_with(results):
    card = {key: 1.0 for key, _, _ in sweep_report.CARD_COLUMNS + sweep_report.PATH_COLUMNS}
    return {"command": "make sweep", "data": ["0xE4"], "fields_v": sweep.FIELDS, "coil_tau_us": 0.7,
            "cards": {corner: card for corner in sweep.VARIANTS}, "results": results}


def test_sweep_page_lists_a_failed_case(tmp_path):
    common = {"corner": "tt_1v80_27C", "carrier_hz": 13.56e6, "pauses": 15, "lows": 15, "extra": 0, "seen": 15}
    results = [dict(common, field="weak", depth="100%", low_min_us=9.8, low_max_us=11.2, passed=False,
                    case="tt_weak_100pc", reasons=["FMI low for 11.20 us from 500.00 us"]),
               dict(common, field="strong", depth="46%", low_min_us=9.3, low_max_us=9.4, passed=True,
                    case="tt_strong_46pc", reasons=[])]
    page = sweep_report.page(summary_with(results))
    assert "1 of 2 cases pass" in page
    assert "- tt_weak_100pc: FMI low for 11.20 us from 500.00 us." in page
    assert "| strong | 46%" in page
    sweep_report.plot(summary_with(results), tmp_path / "sweep.png")
    assert (tmp_path / "sweep.png").stat().st_size > 1000


def test_sweep_report_without_fields_fails(tmp_path):
    summary = summary_with([])
    del summary["fields_v"]
    path = tmp_path / "results.json"
    path.write_text(json.dumps(summary))
    assert sweep_report.main([str(path), str(tmp_path / "page.rst"), str(tmp_path / "plot.png")]) == 1
    assert not (tmp_path / "page.rst").exists()
