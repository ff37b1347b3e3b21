# ==============================================================================
# test_limiter.py  limiter step figures on synthetic runs
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nutask.limiter import DataError, measure, period_means, settling
from nutask.wrdata import read_columns

ROOT    = Path(__file__).resolve().parents[1]
STEP    = 2e-9
CARRIER = 13.56e6
END     = 400e-6
UP      = 150e-6
DOWN    = 300e-6
QUIET   = ((100e-6, 150e-6), (250e-6, 300e-6))
ARGS    = ("--quiet", "100e-6", "150e-6", "--quiet", "250e-6", "300e-6",
           "--steps", "150e-6", "300e-6", "--end", "400e-6")


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# ENV: a settled level with the rectifier's ripple at twice the carrier, an
# optional slow cycle in each quiet window, and exponential steps after UP and
# DOWN. The antenna peaks once at a known value.
def synthetic(cycles=(0.0, 0.0), rise=(5e-3, 10e-6), fall=(-20e-3, 10e-6), peak=3.21, ripple=1.5e-3):
    time = np.arange(0.0, END + STEP / 2, STEP)
    antenna = 2.9 * np.sin(2 * np.pi * CARRIER * time)
    antenna[np.argmin(np.abs(time - 30e-6))] = -peak
    env = 1.5 + ripple / 2 * np.cos(4 * np.pi * CARRIER * time)
    for (start, stop), amplitude in zip(QUIET, cycles):
        inside = (time >= start) & (time < stop)
        env[inside] += amplitude * np.sin(2 * np.pi * 20e3 * time[inside])
    for when, (size, tau) in ((UP, rise), (DOWN, fall)):
        after = time >= when
        env[after] += size * (1 - np.exp(-(time[after] - when) / tau))
    return {"time": time, "antenna": antenna, "env": env}


def write(path, data, header="time antenna env"):
    table = np.column_stack([data["time"], data["antenna"], data["env"]])
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


def run_command(path, *extra):
    return subprocess.run([sys.executable, "-m", "nutask.limiter", "--file", str(path), *ARGS, *extra],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ripple_alone_gives_no_wander():
    figures = measure("synthetic", synthetic(), QUIET, (UP, DOWN), END, 1e-3)
    assert figures["wander_mv"] < 0.01


@pytest.mark.parametrize("cycles", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)])
def test_wander_is_the_larger_window(cycles):
    figures = measure("synthetic", synthetic(cycles), QUIET, (UP, DOWN), END, 1e-3)
    assert figures["wander_mv"] == pytest.approx(0.4, rel=0.05)
    assert figures["wander1_mv"] == pytest.approx(2000 * cycles[0], rel=0.05)
    assert figures["wander2_mv"] == pytest.approx(2000 * cycles[1], rel=0.05)


def test_settling_times():
    # a step of size S settles into a band B after tau * ln(S / B)
    figures = measure("synthetic", synthetic(), QUIET, (UP, DOWN), END, 1e-3)
    assert figures["rise_settle_us"] == pytest.approx(10 * np.log(5), abs=0.1)
    assert figures["fall_settle_us"] == pytest.approx(10 * np.log(20), abs=0.1)


def test_settling_in_either_direction():
    figures = measure("synthetic", synthetic(rise=(-5e-3, 10e-6), fall=(20e-3, 10e-6)), QUIET, (UP, DOWN), END, 1e-3)
    assert figures["rise_settle_us"] == pytest.approx(10 * np.log(5), abs=0.1)
    assert figures["fall_settle_us"] == pytest.approx(10 * np.log(20), abs=0.1)


def test_step_inside_the_band_settles_at_once():
    time = np.arange(0, 100e-6, 1e-9)
    centres, means = period_means(time, np.full(time.size, 1.2))
    assert settling(centres, means, 40e-6, 100e-6, 1e-3) == 0.0


def test_peak_of_either_sign():
    figures = measure("synthetic", synthetic(peak=3.21), QUIET, (UP, DOWN), END, 1e-3)
    assert figures["peak_v"] == pytest.approx(3.21)


def test_known_answer_from_command(tmp_path):
    path = write(tmp_path / "limiter_step.txt", synthetic((0.15e-3, 0.0)))
    result = run_command(path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"peak_v", "wander1_mv", "wander2_mv", "wander_mv", "rise_settle_us", "fall_settle_us"}
    assert float(printed["wander_mv"]) == pytest.approx(0.3, rel=0.05)
    assert float(printed["peak_v"]) == pytest.approx(3.21)


def test_ngspice_vector_names(tmp_path):
    path = write(tmp_path / "limiter_step.txt", synthetic(), header="time antenna env")
    assert set(read_columns(path, ("time", "antenna", "env"))) == {"time", "antenna", "env"}


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run_command(tmp_path / "none.txt")
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_line(tmp_path):
    path = write(tmp_path / "limiter_step.txt", synthetic())
    lines = path.read_text().splitlines()
    lines[1000] = "1.0e-6 garbage 1.5"
    path.write_text("\n".join(lines) + "\n")
    result = run_command(path)
    assert result.returncode == 1
    assert "cannot be read as numbers" in result.stderr


def test_missing_column(tmp_path):
    data = synthetic()
    path = tmp_path / "limiter_step.txt"
    np.savetxt(path, np.column_stack([data["time"], data["env"]]), header="time env", comments="")
    result = run_command(path)
    assert result.returncode == 1
    assert "no column antenna" in result.stderr


def test_too_short(tmp_path):
    data = {name: values[: values.size // 2] for name, values in synthetic().items()}
    result = run_command(write(tmp_path / "limiter_step.txt", data))
    assert result.returncode == 1
    assert "too short" in result.stderr


def test_coarse_samples():
    data = {name: values[::40] for name, values in synthetic().items()}
    with pytest.raises(DataError, match="too coarse"):
        measure("synthetic", data, QUIET, (UP, DOWN), END, 1e-3)


def test_steps_out_of_order(tmp_path):
    path = write(tmp_path / "limiter_step.txt", synthetic())
    result = subprocess.run([sys.executable, "-m", "nutask.limiter", "--file", str(path), "--quiet", "100e-6", "150e-6",
                             "--steps", "300e-6", "150e-6", "--end", "400e-6"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "in order" in result.stderr


def test_no_quiet_window(tmp_path):
    path = write(tmp_path / "limiter_step.txt", synthetic())
    result = subprocess.run([sys.executable, "-m", "nutask.limiter", "--file", str(path),
                             "--steps", "150e-6", "300e-6", "--end", "400e-6"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no quiet window" in result.stderr
