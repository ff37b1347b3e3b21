# ==============================================================================
# test_model.py  model figures, frames and pause check on synthetic runs
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nutask import extract, iso15693, model, sweep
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
    }
    card = model.card(1.8, blocks)
    lag = extract.ramp_lag(card["comp_rate"], card["comp_slope"], model.RAMP_SLOPE)
    assert 0.3e-3 < lag < 1e-3
    assert card["trip_fall"] == pytest.approx(10e-3 - lag)
    assert card["hyst"] == pytest.approx(4e-3 - 2 * lag)
    assert card["f_gain"] == pytest.approx(0.985)
    assert 0 < card["rect_offset"] < 0.6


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
    card = {"rc": 40e-6, "f_gain": 0.99}
    cold = sweep.silicon_card(card, -20.0)
    hot = sweep.silicon_card(card, 85.0)
    # -2.5e-3/K: 47 K below 27 C raises R by 11.75%, 58 K above lowers it by 14.5%
    assert cold["rc"] == pytest.approx(44.7e-6, rel=1e-6)
    assert hot["rc"] == pytest.approx(34.2e-6, rel=1e-6)
    assert sweep.silicon_card(card, 27.0)["rc"] == card["rc"]
    assert cold["f_gain"] == card["f_gain"] and card["rc"] == 40e-6
