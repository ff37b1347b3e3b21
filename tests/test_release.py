# ==============================================================================
# test_release.py  release bench measurement on synthetic runs
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nutask.release import ReleaseError, columns, measure

ROOT   = Path(__file__).resolve().parents[1]
STEP   = 4e-9
END    = 256e-6
VDD    = 1.8
EDGE   = 0.5e-6
WIDTH  = 9.44e-6
SWING  = 1e-9
REST   = 0.594
RIPPLE = 0.005

# Pauses of the bench: (half-depth time, drive depth) at each level
WEAK   = [(60e-6, 0.0125), (90e-6, 0.025), (120e-6, 0.05), (150e-6, 0.4615), (180e-6, 1.0), (198.88e-6, 1.0),
          (240e-6, 0.18)]
STRONG = [(60e-6, 0.1212), (90e-6, 0.4615), (180e-6, 1.0), (198.88e-6, 1.0)]


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def drive_wave(time, pauses):
    level = np.ones_like(time)
    for start, depth in pauses:
        fall = np.clip((time - (start - EDGE / 2)) / EDGE, 0, 1)
        rise = np.clip((start + WIDTH + EDGE / 2 - time) / EDGE, 0, 1)
        level -= depth * np.minimum(fall, rise)
    return level * (1 - np.exp(-time / 0.5e-6))


def pulses(time, lows, rest=VDD):
    # low between each pair of times, crossing VDD / 2 exactly there
    points = [(time[0], rest)]
    for begin, end in sorted(lows):
        points += [(begin - SWING, rest), (begin + SWING, 0.0), (end - SWING, 0.0), (end + SWING, rest)]
    at, value = zip(*points)
    return np.interp(time, at, value)


def level_run(time, pauses, deep, ret, cmp_back, fmi_lows):
    deep_lows = [(start + offset, start + offset + 3e-6) for (start, _), offset in deep]
    ret_lows = [(start + WIDTH + offset, start + WIDTH + offset + 4e-6) for (start, _), offset in ret]
    cmp_lows = [(start + 0.3e-6, start + WIDTH + back) for (start, _), back in zip(pauses, cmp_back)]
    return {"drive": drive_wave(time, pauses), "deep": pulses(time, deep_lows), "ret": pulses(time, ret_lows),
            "cmp": pulses(time, cmp_lows), "fmi": pulses(time, fmi_lows)}


def plateau(time, start, rise=0.2e-6, flat=1e-6):
    return np.clip(np.minimum(time - start, start + 2 * rise + flat - time) / rise, 0, 1)


# D at the weak level, with its ripple, a fall and a rise about each shallow dip,
# and a natural rise of 100 mV at 0.1 mV/ns after the 18% dip, kicked at RET
def d_wave(time, falls, rises, kick, ret, natural=0.100):
    d = REST + RIPPLE * np.sin(2 * np.pi * 27.12e6 * time)
    for (start, _), fall, rise in zip(WEAK[:3], falls, rises):
        d += rise * plateau(time, start + WIDTH) - fall * plateau(time, start)
    end = WEAK[6][0] + WIDTH
    return d + np.clip((time - end) * 1e5, 0, natural) + kick * (time >= end + ret)


def make_run(weak_deep=(0.3e-6, 0.5e-6, 0.2e-6, 0.3e-6), weak_ret=(0.7e-6, 0.4e-6, 0.6e-6, 0.5e-6),
             strong_deep=(0.35e-6, 0.25e-6, 0.45e-6), strong_ret=(0.3e-6, 0.45e-6, 0.5e-6),
             falls=(0.010, 0.020, 0.030), rises=(0.004, 0.008, 0.016), kick=0.060, extra=None):
    time = np.arange(0, END, STEP)
    data = {"time": time}
    for name, pauses, deep, ret, shallow in (("weak", WEAK, weak_deep, weak_ret, 3),
                                             ("strong", STRONG, strong_deep, strong_ret, 1)):
        deep_pauses = pauses[shallow:]
        cmp_back = [0.3e-6] * shallow + [2.5e-6] * len(deep_pauses)
        fmi_lows = [(start + 0.3e-6, start + WIDTH + 0.3e-6) for start, _ in pauses[:shallow]]
        fmi_lows += [(start + min(0.3e-6, fall), start + WIDTH + rise)
                     for (start, _), fall, rise in zip(deep_pauses, deep, ret)]
        run = level_run(time, pauses, list(zip(deep_pauses, deep)), list(zip(deep_pauses, ret)),
                        cmp_back, fmi_lows)
        for kind, wave in run.items():
            data[f"{kind}_{name}"] = wave
        data[f"lag_low_{name}"] = 0.097 + 0.005 * np.sin(2 * np.pi * 27.12e6 * time)
        data[f"lag_high_{name}"] = 0.065 - 0.005 * np.sin(2 * np.pi * 27.12e6 * time)
    data["rail"] = np.full_like(time, 1.6e-6)
    data["d_weak"] = d_wave(time, falls, rises, kick, weak_ret[3])
    if extra:
        extra(data)
    return data


def write_run(path, data, names=None):
    names = names or columns()
    table = np.column_stack([data[name] for name in names])
    header = " ".join(names)
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_run():
    figures = measure("run", make_run(), VDD)
    assert figures["pauses_weak"] == 7 and figures["pauses_strong"] == 4
    assert figures["lows_weak"] == 7 and figures["lows_strong"] == 4
    assert figures["steady_events"] == 0 and figures["shallow_events"] == 0
    assert figures["deep_pauses"] == 6
    assert figures["ret_releases"] == 7
    assert figures["deep_fall_min_us"] == pytest.approx(0.2, abs=0.01)
    assert figures["deep_fall_max_us"] == pytest.approx(0.5, abs=0.01)
    assert figures["ret_rise_min_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["ret_rise_max_us"] == pytest.approx(0.7, abs=0.01)
    assert figures["ret_after_edge_us"] == pytest.approx(0.55, abs=0.01)
    assert figures["rest_ua"] == pytest.approx(0.8, rel=1e-3)
    assert figures["v_deep_mv"] == pytest.approx(97, abs=0.5)
    assert figures["v_ret_mv"] == pytest.approx(65, abs=0.5)
    assert figures["ripple_mv"] == pytest.approx(10, abs=0.5)
    assert figures["quiet_deep_margin_mv"] == pytest.approx(92, abs=0.5)
    assert figures["quiet_ret_margin_mv"] == pytest.approx(60, abs=0.5)
    assert figures["quiet_deep_fall_mv"] == pytest.approx(35, abs=0.1)
    assert figures["quiet_ret_rise_mv"] == pytest.approx(21, abs=0.1)
    assert figures["rise18_mv"] == pytest.approx(100, abs=1)


def test_early_edges_read_negative():
    figures = measure("run", make_run(weak_deep=(-0.2e-6, 0.5e-6, 0.2e-6, 0.3e-6),
                                      strong_ret=(-0.1e-6, 0.45e-6, 0.5e-6)), VDD)
    assert figures["deep_fall_min_us"] == pytest.approx(-0.2, abs=0.01)
    assert figures["ret_rise_min_us"] == pytest.approx(-0.1, abs=0.01)
    assert figures["ret_after_edge_us"] == pytest.approx(0.15, abs=0.01)


@pytest.mark.parametrize("weak, strong", [((0.9e-6, 0.2e-6, 0.3e-6, 0.3e-6), (0.25e-6, 0.3e-6, 0.35e-6)),
                                          ((0.25e-6, 0.3e-6, 0.35e-6, 0.3e-6), (0.2e-6, 0.3e-6, 0.9e-6))])
def test_worst_fall_either_level(weak, strong):
    figures = measure("run", make_run(weak_deep=weak, strong_deep=strong), VDD)
    assert figures["deep_fall_max_us"] == pytest.approx(0.9, abs=0.01)
    assert figures["deep_fall_min_us"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("weak, strong", [((1.3e-6, 0.4e-6, 0.6e-6, 0.5e-6), (0.3e-6, 0.45e-6, 0.5e-6)),
                                          ((0.7e-6, 0.4e-6, 0.6e-6, 0.5e-6), (0.3e-6, 1.3e-6, 0.5e-6))])
def test_worst_return_either_level(weak, strong):
    figures = measure("run", make_run(weak_ret=weak, strong_ret=strong), VDD)
    assert figures["ret_rise_max_us"] == pytest.approx(1.3, abs=0.01)
    assert figures["ret_rise_min_us"] == pytest.approx(0.3, abs=0.01)


# ------------------------------------------------------------------------------
# D about its rest
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kick", [0.040, 0.060, 0.090])
def test_known_kick_is_taken_off(kick):
    figures = measure("run", make_run(kick=kick), VDD)
    assert figures["rise18_mv"] == pytest.approx(100, abs=1)


def test_fall_and_rise_keep_their_sides():
    figures = measure("run", make_run(falls=(0.004, 0.008, 0.012), rises=(0.010, 0.030, 0.020)), VDD)
    assert figures["quiet_deep_fall_mv"] == pytest.approx(17, abs=0.1)
    assert figures["quiet_ret_rise_mv"] == pytest.approx(35, abs=0.1)


def test_downward_kick_fails():
    with pytest.raises(ReleaseError, match="not up"):
        measure("run", make_run(kick=-0.060), VDD)


def test_no_ret_after_the_18_dip_fails():
    def none(data):
        time = data["time"]
        data["ret_weak"] = np.where(time > 245e-6, VDD, data["ret_weak"])
    with pytest.raises(ReleaseError, match="RET never set after the weak 18% dip"):
        measure("run", make_run(extra=none), VDD)


def test_missing_18_dip_fails():
    def shallow(data):
        time = data["time"]
        data["drive_weak"] = np.where(time > 235e-6, data["drive_weak"][time < 55e-6][-1], data["drive_weak"])
    with pytest.raises(ReleaseError, match="0 dips of 0.15 to 0.21"):
        measure("run", make_run(extra=shallow), VDD)


# ------------------------------------------------------------------------------
# Events that must and must not count
# ------------------------------------------------------------------------------

def blip(name, at):
    def apply(data):
        time = data["time"]
        data[name] = np.minimum(data[name], pulses(time, [(at, at + 0.2e-6)]))
    return apply


def test_event_in_a_shallow_dip_counts():
    figures = measure("run", make_run(extra=blip("ret_weak", 92e-6)), VDD)
    assert figures["shallow_events"] == 1


def test_event_in_the_strong_400mv_pause_is_not_judged():
    figures = measure("run", make_run(extra=blip("deep_strong", 61e-6)), VDD)
    assert figures["shallow_events"] == 0 and figures["steady_events"] == 0


def test_event_on_steady_drive_counts():
    figures = measure("run", make_run(extra=blip("deep_strong", 45e-6)), VDD)
    assert figures["steady_events"] == 1


def test_release_with_the_comparator_is_no_ret_release():
    def late(data):
        time = data["time"]
        lows = [(start + 0.3e-6, start + WIDTH + 2.5e-6) for start, _ in WEAK[3:]]
        lows = [(start + 0.3e-6, start + WIDTH + 0.3e-6) for start, _ in WEAK[:3]] + lows
        data["fmi_weak"] = pulses(time, lows)
    figures = measure("run", make_run(extra=late), VDD)
    assert figures["ret_releases"] == 3
    assert figures["lows_weak"] == 7


def test_an_extra_low_is_counted():
    figures = measure("run", make_run(extra=blip("fmi_strong", 100e-6 + WIDTH + 3e-6)), VDD)
    assert figures["lows_strong"] == 5


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_deep_pause_with_no_deep_fails():
    def none(data):
        data["deep_weak"] = np.full_like(data["time"], VDD)
    with pytest.raises(ReleaseError, match="DEEP never set in weak pause 4"):
        measure("run", make_run(extra=none), VDD)


def test_deep_pause_with_no_ret_fails():
    def none(data):
        data["ret_strong"] = np.full_like(data["time"], VDD)
    with pytest.raises(ReleaseError, match="RET never set after strong pause 2"):
        measure("run", make_run(extra=none), VDD)


def test_flat_drive_fails():
    def flat(data):
        data["drive_weak"] = np.ones_like(data["time"])
    with pytest.raises(ReleaseError, match="no pause in drive_weak"):
        measure("run", make_run(extra=flat), VDD)


def run_command(tmp_path, path, *extra):
    return subprocess.run([sys.executable, "-m", "nutask.release", "--file", str(path), "--vdd", "1.8", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    path = write_run(tmp_path / "release.txt", make_run())
    result = run_command(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "ret_releases = 7" in result.stdout
    assert "deep_fall_max_us = 0.5" in result.stdout


@pytest.mark.parametrize("missing", ["ret_weak", "d_weak"])
def test_command_fails_on_missing_column(tmp_path, missing):
    path = write_run(tmp_path / "release.txt", make_run(), names=[n for n in columns() if n != missing])
    result = run_command(tmp_path, path)
    assert result.returncode == 1
    assert f"no column {missing}" in result.stderr


def test_command_fails_on_missing_file(tmp_path):
    result = run_command(tmp_path, tmp_path / "none.txt")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_command_fails_on_garbled_d_value(tmp_path):
    path = write_run(tmp_path / "release.txt", make_run())
    lines = path.read_text().splitlines()
    row = int(250e-6 / STEP) + 1
    fields = lines[row].split()
    fields[columns().index("d_weak")] = "0.6x"
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_command(tmp_path, path)
    assert result.returncode == 1
    assert "cannot be read as numbers" in result.stderr


def test_command_fails_on_garbled_line(tmp_path):
    path = write_run(tmp_path / "release.txt", make_run())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_command(tmp_path, path)
    assert result.returncode == 1
    assert "cannot be read as numbers" in result.stderr
