# ==============================================================================
# test_frame.py  frame measurement on synthetic frames
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from nutask.frame import FrameError, find_pauses, format_figures, measure, read_frame

ROOT      = Path(__file__).resolve().parents[1]
STEP      = 2e-9
CARRIER   = 13.56e6
PEAK      = 2.5
VDD       = 1.8
RAMP      = 0.5e-6
WIDTH     = 9.44e-6
EDGE      = 10e-9
DELAY     = 0.6e-6

# Burst of the frame benches: symbols 00, 11, 00, 01 from 450 us
BURST     = 450e-6
OFFSETS   = (9.44e-6, 141.60e-6, 160.48e-6, 254.88e-6)
FULL_END  = 800e-6

# Short timeline for the other cases, with the same 9.44 us gap after pause 2
SHORT     = ("--startup", "0", "30e-6", "--idle", "30e-6", "60e-6")
STARTS    = (70e-6, 100e-6, 119.44e-6, 150e-6)
SHORT_END = 190e-6


# ------------------------------------------------------------------------------
# Synthetic frames
# ------------------------------------------------------------------------------

def dip(time, start, width):
    fall = np.clip((time - (start - RAMP / 2)) / RAMP, 0, 1)
    rise = np.clip((start + width + RAMP / 2 - time) / RAMP, 0, 1)
    return np.minimum(fall, rise)


def fmi_wave(time, lows, vdd, start_low_until=None):
    # FMI as a PWL whose threshold crossings fall exactly on the given times.
    points = [(time[0], 0.0)] if start_low_until else [(time[0], vdd)]
    if start_low_until:
        points += [(start_low_until - EDGE / 2, 0.0), (start_low_until + EDGE / 2, vdd)]
    for begin, end in sorted(lows):
        points += [(begin - EDGE / 2, vdd), (begin + EDGE / 2, 0.0)]
        if end is not None:
            points += [(end - EDGE / 2, 0.0), (end + EDGE / 2, vdd)]
    at, value = zip(*points)
    return np.interp(time, at, value)


def make_frame(starts, depths, lows, end, widths=None, vdd=VDD, start_low_until=2e-6, antenna_lag=None):
    time = np.arange(int(round(end / STEP)) + 1) * STEP
    field = 1 - np.exp(-time / RAMP)
    widths = widths or [WIDTH] * len(starts)
    envelope = np.zeros_like(time)
    drive = field.copy()
    for start, width, depth in zip(starts, widths, depths):
        shape = dip(time, start, width)
        drive -= depth / PEAK * shape
        envelope += depth * shape
    amplitude = PEAK * field - envelope
    if antenna_lag:
        # First-order coil envelope, stepped exactly on the uniform grid
        decay = np.exp(-STEP / antenna_lag)
        amplitude = lfilter([1 - decay], [1, -decay], amplitude, zi=[amplitude[0] * decay])[0]
    antenna = amplitude * np.sin(2 * np.pi * CARRIER * time + 0.3)
    fmi = fmi_wave(time, lows, vdd, start_low_until)
    return {"time": time, "drive": drive, "fmi": fmi, "antenna": antenna}


def write_frame(path, frame, names=("time", "drive", "fmi", "antenna")):
    data = np.column_stack([frame[name] for name in ("time", "drive", "fmi", "antenna")])
    header = "".join(f" {name:<16}" for name in names)
    np.savetxt(path, data, fmt=" %.9e", delimiter=" ", header=header, comments="")
    return path


def lows_for(starts, widths, delay=DELAY):
    return [(start + delay, start + delay + width) for start, width in zip(starts, widths)]


def short(starts=STARTS, depths=(25e-3,) * 4, lows=None, **keywords):
    lows = lows if lows is not None else lows_for(starts, [9.0e-6] * 4)
    return make_frame(starts, depths, lows, SHORT_END, **keywords)


def run_short(frame, pauses=4, depth="largest", vdd=VDD, **keywords):
    return measure("synthetic", frame, pauses, depth, startup=(0.0, 30e-6), idle=(30e-6, 60e-6),
                   vdd=vdd, **keywords)


def run_command(*arguments, folder=None, vdd="1.8"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "nutask.frame", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Known answer on the bench timeline
# ------------------------------------------------------------------------------

FULL_STARTS = [BURST + offset for offset in OFFSETS]
FULL_WIDTHS = [9.0e-6, 9.6e-6, 8.3e-6, 9.9e-6]


@pytest.fixture(scope="module")
def full_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frame25")
    frame = make_frame(FULL_STARTS, [25e-3] * 4, lows_for(FULL_STARTS, FULL_WIDTHS), FULL_END)
    write_frame(folder / "frame.txt", frame)
    return folder


def test_known_answer_from_command(full_folder):
    result = run_command("--pauses", "4", "--depth", "largest", folder=full_folder)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "pauses_seen", "fmi_lows", "low_min_us", "low_max_us", "mod_mv", "carrier_v", "idle_edges",
        "startup_edges"]
    figures = printed(result.stdout)
    assert figures["pauses_seen"] == 4
    assert figures["fmi_lows"] == 4
    assert figures["low_min_us"] == pytest.approx(8.3, abs=STEP * 1e6)
    assert figures["low_max_us"] == pytest.approx(9.9, abs=STEP * 1e6)
    assert figures["mod_mv"] == pytest.approx(25.0, abs=0.05)
    assert figures["carrier_v"] == pytest.approx(PEAK, abs=0.005)
    assert figures["idle_edges"] == 0
    assert figures["startup_edges"] == 1


def test_stderr_holds_no_figures(full_folder):
    result = run_command("--pauses", "4", folder=full_folder)
    assert result.returncode == 0
    assert "=" not in result.stderr


def test_threshold_from_highest_fmi(full_folder):
    result = run_command("--pauses", "4", folder=full_folder, vdd=None)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["low_min_us"] == pytest.approx(8.3, abs=STEP * 1e6)


def test_ngspice_vector_names(tmp_path):
    frame = short()
    path = write_frame(tmp_path / "frame.txt", frame, names=("time", "drive", "v(fmi)", "antenna"))
    figures = run_short(read_frame(path))
    assert figures["low_min_us"] == pytest.approx(9.0, abs=STEP * 1e6)


def test_low_supply():
    frame = short(vdd=1.62)
    figures = run_short(frame, vdd=1.62)
    assert figures["pauses_seen"] == 4
    assert figures["low_max_us"] == pytest.approx(9.0, abs=STEP * 1e6)


def test_lagging_antenna_keeps_the_depth():
    figures = run_short(short(antenna_lag=0.70e-6))
    assert figures["mod_mv"] == pytest.approx(25.0, abs=0.1)


def test_pauses_at_half_depth():
    frame = short(depths=[20e-3, 30e-3, 25e-3, 40e-3])
    pauses = find_pauses(frame["time"], frame["drive"], 30e-6)
    assert [pause.start for pause in pauses] == pytest.approx(STARTS, abs=STEP)
    assert [pause.end - pause.start for pause in pauses] == pytest.approx([WIDTH] * 4, abs=STEP)


def test_printed_form():
    lines = format_figures({"pauses_seen": 4, "low_min_us": 9.4412345, "mod_mv": 24.9})
    assert lines == ["pauses_seen = 4", "low_min_us = 9.4412", "mod_mv = 24.9000"]


# ------------------------------------------------------------------------------
# Unequal pulses and depths, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("widths", [[8.1e-6, 8.9e-6, 9.7e-6, 10.5e-6], [10.5e-6, 9.7e-6, 8.9e-6, 8.1e-6]])
def test_shortest_and_longest(widths):
    figures = run_short(short(lows=lows_for(STARTS, widths)))
    assert figures["fmi_lows"] == 4
    assert figures["low_min_us"] == pytest.approx(8.1, abs=STEP * 1e6)
    assert figures["low_max_us"] == pytest.approx(10.5, abs=STEP * 1e6)


@pytest.mark.parametrize("depths", [[20e-3, 30e-3, 25e-3, 40e-3], [40e-3, 25e-3, 30e-3, 20e-3]])
def test_largest_and_smallest_depth(depths):
    frame = short(depths=depths)
    assert run_short(frame, depth="largest")["mod_mv"] == pytest.approx(40.0, abs=0.05)
    assert run_short(frame, depth="smallest")["mod_mv"] == pytest.approx(20.0, abs=0.05)


def test_deep_modulation():
    frame = short(depths=[400e-3, 450e-3, 420e-3, 500e-3])
    assert run_short(frame, depth="smallest")["mod_mv"] == pytest.approx(400.0, abs=0.1)


# ------------------------------------------------------------------------------
# Deep and full pauses
# ------------------------------------------------------------------------------

# A full pause takes the whole carrier, so its drive falls to zero.
FULL = PEAK


@pytest.mark.parametrize("depths", [[FULL, 1.0, 0.6, 1.2], [1.2, 0.6, 1.0, FULL]])
def test_full_pause_depth_is_the_carrier(depths):
    frame = short(depths=depths)
    assert run_short(frame, depth="largest")["mod_mv"] == pytest.approx(2500.0, abs=5)
    assert run_short(frame, depth="smallest")["mod_mv"] == pytest.approx(600.0, abs=0.5)


def test_full_pause_found_from_the_drive():
    frame = short(depths=[FULL, 0.99 * FULL, 1.15, FULL])
    pauses = find_pauses(frame["time"], frame["drive"], 30e-6)
    assert [pause.full for pause in pauses] == [True, False, False, True]
    assert [pause.start for pause in pauses] == pytest.approx(STARTS, abs=STEP)


def test_full_pause_through_the_coil():
    # The coil rings down through the pause, and the deep one sits a little
    # short of its settled level, as the median over the flat part of a lag does.
    frame = short(depths=[FULL, 1.1538, FULL, 1.1538], antenna_lag=0.70e-6)
    assert run_short(frame, depth="largest")["mod_mv"] == pytest.approx(2500.0, abs=5)
    assert run_short(frame, depth="smallest")["mod_mv"] == pytest.approx(1153.8, abs=5)


def test_full_pause_with_noise_that_changes_sign():
    # At the strong field the antenna rings down to microvolts that change sign
    # at almost every sample, more often than the carrier does in a short run.
    frame = short(depths=[FULL] * 4)
    quiet = np.abs(frame["antenna"]) < 1e-9
    sign = np.where(np.arange(quiet.size) % 2 == 0, 1.0, -1.0)
    frame["antenna"] = np.where(quiet, 1e-6 * sign, frame["antenna"])
    flips = np.count_nonzero(np.diff(frame["antenna"] >= 0))
    assert np.count_nonzero(quiet) > flips / 2
    figures = run_short(frame)
    assert figures["mod_mv"] == pytest.approx(2500.0, abs=5)
    assert figures["carrier_v"] == pytest.approx(PEAK, abs=0.01)


def test_full_pause_with_carrier_left_fails():
    frame = short(depths=[FULL] * 4)
    frame["antenna"] = short(depths=[1.15] * 4)["antenna"]
    with pytest.raises(FrameError, match="drive falls to zero in pause 1, but the antenna still reaches"):
        run_short(frame)


def test_full_pause_late_carrier_fails():
    frame = short(depths=[FULL] * 4)
    carrier = short(depths=[0.0] * 4)["antenna"]
    tail = (frame["time"] > STARTS[2] + 6e-6) & (frame["time"] < STARTS[2] + 8e-6)
    frame["antenna"] = np.where(tail, carrier, frame["antenna"])
    with pytest.raises(FrameError, match="zero in pause 3"):
        run_short(frame)


def test_deep_pause_without_carrier_fails():
    # Only a drive that falls to zero makes a full pause; a lost carrier in a
    # 99% pause is still a missing window.
    frame = short(depths=[1.15, 0.99 * FULL, 1.15, 1.15])
    frame["antenna"] = np.where((frame["time"] > STARTS[1] + 0.5e-6) & (frame["time"] < STARTS[1] + 9e-6),
                                0.0, frame["antenna"])
    with pytest.raises(FrameError, match="no carrier during pause 2"):
        run_short(frame)


def test_full_pause_needs_a_reference_carrier():
    frame = short(depths=[FULL] * 4)
    frame["antenna"] = np.where((frame["time"] > 45e-6) & (frame["time"] < STARTS[0]), 0.0, frame["antenna"])
    with pytest.raises(FrameError, match="no carrier before the first pause"):
        run_short(frame)


# ------------------------------------------------------------------------------
# FMI edges against the drive
# ------------------------------------------------------------------------------

FALLS = (0.30e-6, 1.25e-6, -0.20e-6, 0.55e-6)
RISES = (0.80e-6, 2.45e-6, -0.40e-6, 1.10e-6)


def edge_lows(falls=FALLS, rises=RISES, starts=STARTS):
    return [(start + fall, start + WIDTH + rise) for start, fall, rise in zip(starts, falls, rises)]


def edge_figures(figures):
    return {name: value for name, value in figures.items() if name[:4] in ("fall", "rise")}


@pytest.mark.parametrize("order", [1, -1])
def test_edges_against_half_depth(order):
    falls, rises = FALLS[::order], RISES[::order]
    figures = run_short(short(depths=[FULL, 1.15, FULL, 1.15], lows=edge_lows(falls, rises)), edges=True)
    assert list(edge_figures(figures)) == ["fall1_us", "rise1_us", "fall2_us", "rise2_us", "fall3_us",
                                           "rise3_us", "fall4_us", "rise4_us"]
    for number in range(4):
        assert figures[f"fall{number + 1}_us"] == pytest.approx(falls[number] * 1e6, abs=STEP * 1e6)
        assert figures[f"rise{number + 1}_us"] == pytest.approx(rises[number] * 1e6, abs=STEP * 1e6)
    widths = [WIDTH + rise - fall for fall, rise in zip(falls, rises)]
    assert figures["low_min_us"] == pytest.approx(min(widths) * 1e6, abs=STEP * 1e6)
    assert figures["low_max_us"] == pytest.approx(max(widths) * 1e6, abs=STEP * 1e6)


def test_edges_only_when_asked():
    figures = run_short(short(lows=edge_lows()))
    assert edge_figures(figures) == {}


def test_missed_pause_has_no_edges():
    lows = [low for number, low in enumerate(edge_lows(), 1) if number != 3]
    figures = run_short(short(lows=lows), edges=True)
    assert figures["pauses_seen"] == 3
    assert "fall3_us" not in figures and "rise3_us" not in figures
    assert figures["fall4_us"] == pytest.approx(FALLS[3] * 1e6, abs=STEP * 1e6)
    assert figures["rise4_us"] == pytest.approx(RISES[3] * 1e6, abs=STEP * 1e6)


def test_merged_pulse_gives_one_pause_its_edges():
    lows = edge_lows()
    lows = [lows[0], (lows[1][0], lows[2][1]), lows[3]]
    figures = run_short(short(lows=lows), edges=True)
    assert figures["pauses_seen"] == 3
    assert figures["fall2_us"] == pytest.approx(FALLS[1] * 1e6, abs=STEP * 1e6)
    assert figures["rise2_us"] == pytest.approx((STARTS[2] - STARTS[1] + RISES[2]) * 1e6, abs=STEP * 1e6)
    assert "fall3_us" not in figures and "rise3_us" not in figures


def test_no_edge_at_the_ends_of_the_data():
    lows = edge_lows()[1:3] + [(STARTS[3] + FALLS[3], None)]
    until = STARTS[0] + WIDTH + RISES[0]
    figures = run_short(short(lows=lows, start_low_until=until), edges=True)
    assert figures["pauses_seen"] == 4
    assert "fall1_us" not in figures and "rise4_us" not in figures
    assert figures["rise1_us"] == pytest.approx(RISES[0] * 1e6, abs=STEP * 1e6)
    assert figures["fall4_us"] == pytest.approx(FALLS[3] * 1e6, abs=STEP * 1e6)


@pytest.fixture(scope="module")
def deep_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deep")
    lows = edge_lows(starts=FULL_STARTS)
    write_frame(folder / "frame.txt", make_frame(FULL_STARTS, [FULL] * 4, lows, FULL_END, antenna_lag=0.70e-6))
    return folder


def test_deep_known_answer_from_command(deep_folder):
    result = run_command("--pauses", "4", "--depth", "largest", "--edges", folder=deep_folder)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "pauses_seen", "fmi_lows", "low_min_us", "low_max_us", "mod_mv", "carrier_v", "idle_edges",
        "startup_edges", "fall1_us", "rise1_us", "fall2_us", "rise2_us", "fall3_us", "rise3_us", "fall4_us",
        "rise4_us"]
    figures = printed(result.stdout)
    assert figures["pauses_seen"] == 4
    assert figures["mod_mv"] == pytest.approx(2500.0, abs=5)
    assert figures["fall3_us"] == pytest.approx(-0.2, abs=STEP * 1e6)
    assert figures["rise2_us"] == pytest.approx(2.45, abs=STEP * 1e6)
    assert "full pause" in result.stderr


def test_deep_garbled_drive(deep_folder, tmp_path):
    lines = (deep_folder / "frame.txt").read_text().splitlines()
    row = int(round((FULL_STARTS[1] + 4e-6) / STEP)) + 1
    fields = lines[row].split()
    lines[row] = " ".join([fields[0], "nan", *fields[2:]])
    (tmp_path / "frame.txt").write_text("\n".join(lines) + "\n")
    message = failure(tmp_path, "--edges")
    assert "frame.txt" in message and "not finite" in message


def test_deep_truncated_in_a_pause(deep_folder, tmp_path):
    lines = (deep_folder / "frame.txt").read_text().splitlines()
    end = int(round((FULL_STARTS[3] + 5e-6) / STEP)) + 1
    (tmp_path / "frame.txt").write_text("\n".join(lines[:end]) + "\n")
    message = failure(tmp_path, "--edges")
    assert "3 complete pauses" in message


# ------------------------------------------------------------------------------
# Missed pauses, extra pulses and idle edges
# ------------------------------------------------------------------------------

def test_missed_pause_extra_pulse_and_idle_edge():
    lows = lows_for([STARTS[0], STARTS[1], STARTS[3]], [9.0e-6] * 3)
    lows += [(135e-6, 136e-6), (45e-6, 45.2e-6)]
    figures = run_short(short(lows=lows))
    assert figures["pauses_seen"] == 3
    assert figures["fmi_lows"] == 4
    assert figures["low_min_us"] == pytest.approx(1.0, abs=STEP * 1e6)
    assert figures["idle_edges"] == 2
    assert figures["startup_edges"] == 1


def test_one_pulse_counts_for_one_pause():
    lows = [lows_for(STARTS, [9.0e-6] * 4)[0], (STARTS[1] + DELAY, STARTS[2] + DELAY + 9.0e-6),
            lows_for(STARTS, [9.0e-6] * 4)[3]]
    figures = run_short(short(lows=lows))
    assert figures["pauses_seen"] == 3
    assert figures["fmi_lows"] == 3
    assert figures["low_max_us"] == pytest.approx(28.44, abs=STEP * 1e6)


def test_late_pulse():
    lows = lows_for(STARTS[:3], [9.0e-6] * 3) + [(STARTS[3] + WIDTH + 5e-6, STARTS[3] + WIDTH + 8e-6)]
    figures = run_short(short(lows=lows))
    assert figures["pauses_seen"] == 3
    assert figures["fmi_lows"] == 4
    assert run_short(short(lows=lows), late=6e-6)["pauses_seen"] == 4


def test_pulse_low_at_the_end():
    lows = lows_for(STARTS[:3], [9.0e-6] * 3) + [(STARTS[3] + DELAY, None)]
    figures = run_short(short(lows=lows))
    assert figures["pauses_seen"] == 4
    assert figures["low_max_us"] == pytest.approx((SHORT_END - STARTS[3] - DELAY) * 1e6, abs=STEP * 1e6)


def test_no_low_pulse_prints_no_width():
    figures = run_short(short(lows=[]))
    assert figures["pauses_seen"] == 0
    assert figures["fmi_lows"] == 0
    assert "low_min_us" not in figures and "low_max_us" not in figures


def test_startup_edges_counted():
    lows = [(5e-6, 6e-6), (10e-6, 10.5e-6)] + lows_for(STARTS, [9.0e-6] * 4)
    assert run_short(short(lows=lows))["startup_edges"] == 5


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def failure(folder, *arguments):
    result = run_command("--pauses", "4", *arguments, folder=folder)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


def test_missing_file(tmp_path):
    message = failure(tmp_path)
    assert str(tmp_path / "frame.txt") in message and "no such file" in message


def test_no_run_folder():
    result = run_command("--pauses", "4", folder=None)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_garbled_line(tmp_path):
    path = write_frame(tmp_path / "frame.txt", short())
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30] + "x!" + lines[100][32:]
    path.write_text("\n".join(lines) + "\n")
    message = failure(tmp_path, *SHORT)
    assert "frame.txt" in message and "line 101" in message


def test_short_line(tmp_path):
    path = write_frame(tmp_path / "frame.txt", short())
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    message = failure(tmp_path, *SHORT)
    assert "line 8" in message and "3 values" in message


def test_missing_column(tmp_path):
    frame = short()
    data = np.column_stack([frame["time"], frame["drive"], frame["fmi"]])
    np.savetxt(tmp_path / "frame.txt", data, fmt="%.9e", header=" time drive fmi", comments="")
    message = failure(tmp_path, *SHORT)
    assert "frame.txt" in message and "no column antenna" in message


def test_empty_file(tmp_path):
    (tmp_path / "frame.txt").write_text("")
    message = failure(tmp_path)
    assert "frame.txt" in message and "empty file" in message


def test_header_only(tmp_path):
    (tmp_path / "frame.txt").write_text(" time drive fmi antenna\n")
    assert "no rows" in failure(tmp_path)


def test_no_header(tmp_path):
    (tmp_path / "frame.txt").write_text(" 0.0 1.0 1.8 0.0\n 2e-9 1.0 1.8 0.1\n")
    assert "no header" in failure(tmp_path)


def test_bad_supply(tmp_path):
    write_frame(tmp_path / "frame.txt", short())
    result = run_command("--pauses", "4", *SHORT, folder=tmp_path, vdd="1v80")
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr and result.stdout == ""


def test_non_uniform():
    frame = short()
    frame["time"] = frame["time"].copy()
    frame["time"][5000:] += 1e-9
    with pytest.raises(FrameError, match="not uniform"):
        run_short(frame)


def test_time_going_back():
    frame = short()
    frame["time"] = frame["time"].copy()
    frame["time"][5000] = frame["time"][4998]
    with pytest.raises(FrameError, match="does not increase"):
        run_short(frame)


def test_too_short_for_the_windows():
    frame = {name: values[:10000] for name, values in short().items()}
    with pytest.raises(FrameError, match="too short"):
        run_short(frame)


def test_too_short_for_the_burst():
    frame = {name: values[:int(round((STARTS[3] + WIDTH + 5e-6) / STEP))] for name, values in short().items()}
    with pytest.raises(FrameError, match="burst window"):
        run_short(frame)


def test_fewer_pauses():
    frame = short(starts=STARTS[:3], depths=[25e-3] * 3, lows=lows_for(STARTS[:3], [9e-6] * 3))
    with pytest.raises(FrameError, match="3 complete pauses"):
        run_short(frame)


def test_unmodulated_drive():
    frame = short(starts=[], depths=[], lows=[])
    with pytest.raises(FrameError, match="0 complete pauses"):
        run_short(frame)


def test_pause_in_the_idle_window():
    frame = short(starts=(50e-6, *STARTS[1:]))
    with pytest.raises(FrameError, match="idle window"):
        run_short(frame)


def test_no_carrier(tmp_path):
    frame = short()
    frame["antenna"] = np.zeros_like(frame["antenna"])
    write_frame(tmp_path / "frame.txt", frame)
    message = failure(tmp_path, *SHORT)
    assert "frame.txt" in message and "no carrier" in message


def test_carrier_lost_in_a_pause():
    frame = short()
    frame["antenna"] = np.where((frame["time"] > 101e-6) & (frame["time"] < 108e-6), 0.0, frame["antenna"])
    with pytest.raises(FrameError, match="no carrier during pause 2"):
        run_short(frame)
