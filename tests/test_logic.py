# ==============================================================================
# test_logic.py  logic bench checks on synthetic event dumps
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nutask.logic import LogicError, check, read_vcd

ROOT    = Path(__file__).resolve().parents[1]
PERIOD  = 1 / 13.56e6
WIDTH   = 9.44e-6
LONG    = 11e-6
ENTRY   = 5e-6
CLEAR   = (8e-6, 9e-6)
READ    = 100e-6
EXIT    = 105e-6
END     = 120e-6
DELAY   = 0.3e-6           # detection and synchroniser delay of the synthetic FMI
RESET   = {"pauses": 0, "last": 0, "shortest": 255, "longest": 0}


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def cycles(start, end):
    rises = (np.arange(int(END / PERIOD) + 1) + 0.5) * PERIOD
    return int(((rises >= start) & (rises < end)).sum())


def run(lengths=(WIDTH, WIDTH), report=None, clock_outside=False, unknown_at_read=False):
    """Events of one bench run; report maps a pause's true width in cycles to the counter's."""
    report = report or (lambda held: held)
    events = {name: [(0.0, value)] for name, value in
              (("carrier", 0), ("gated", 0), ("cut", 1), ("test_en_d", 0), ("clear_d", 0), ("tin_d", 0))}

    # carrier and gated clock
    edge = 1
    time = PERIOD / 2
    while time < END:
        events["carrier"].append((time, edge))
        if ENTRY < time < EXIT or clock_outside:
            events["gated"].append((time, edge))
        edge ^= 1
        time += PERIOD / 2

    # tester pins
    events["test_en_d"] += [(ENTRY, 1), (EXIT, 0)]
    events["clear_d"] += [(CLEAR[0], 1), (CLEAR[1], 0)]
    events["tin_d"] += [(READ, 1)]

    # pauses and the counter's registers
    registers = dict(RESET)
    changes = []
    start = 20e-6
    for length in lengths:
        events["cut"] += [(start, 0), (start + length, 1)]
        width = report(cycles(start, start + length))
        registers["pauses"] += 1
        changes.append((start + DELAY, dict(registers)))
        registers["last"] = width
        registers["shortest"] = min(registers["shortest"], width)
        registers["longest"] = max(registers["longest"], width)
        changes.append((start + length + DELAY, dict(registers)))
        start += length + 20e-6
    changes.append((EXIT + 20e-9, dict(RESET)))

    for name in RESET:
        for bit in range(8):
            trace = [(0.0, (RESET[name] >> bit) & 1)]
            for time, values in changes:
                trace.append((time, (values[name] >> bit) & 1))
            if unknown_at_read and name == "last" and bit == 0:
                trace.append((READ - 1e-6, "x"))
                trace.sort(key=lambda item: item[0])
            events[f"{name}{bit}"] = trace
    return events


def write_vcd(path, events):
    codes = {name: chr(33 + index) for index, name in enumerate(events)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in events]
    lines.append("$enddefinitions $end")
    changes = sorted((round(time * 1e12), codes[name], value)
                     for name, trace in events.items() for time, value in trace)
    last = None
    for time, code, value in changes:
        if time != last:
            lines.append(f"#{time}")
            last = time
        lines.append(f"{value}{code}")
    path.write_text("\n".join(lines) + "\n")
    return path


def checked(tmp_path, events):
    return check(read_vcd(write_vcd(tmp_path / "logic.vcd", events)), 1.5e-6)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_true_counter_passes(tmp_path):
    failures, figures = checked(tmp_path, run())
    assert failures == []
    assert figures["pauses_held"] == 2
    assert figures["pauses_seen"] == 2
    assert figures["width_last"] == figures["width_shortest"] == figures["width_longest"] == 128


def test_half_and_double_widths_fail(tmp_path):
    for scale in (0.5, 2):
        failures, figures = checked(tmp_path, run(report=lambda held: min(int(held * scale), 255)))
        assert len(failures) == 3
        assert figures["width_last"] in (64, 255)


def test_width_running_on_fails(tmp_path):
    total = iter([128, 255])
    failures, figures = checked(tmp_path, run(report=lambda held: next(total)))
    assert figures["width_longest"] == 255
    assert any(failure.startswith("longest") for failure in failures)


@pytest.mark.parametrize("lengths", [(WIDTH, LONG), (LONG, WIDTH)])
def test_unequal_pauses_in_both_orders(tmp_path, lengths):
    failures, figures = checked(tmp_path, run(lengths))
    assert failures == []
    assert figures["cycles_shortest_held"] == 128
    assert figures["cycles_longest_held"] in (149, 150)
    if lengths[-1] == LONG:
        assert figures["width_last"] in (149, 150)
    else:
        assert figures["width_last"] == 128


@pytest.mark.parametrize("lengths", [(WIDTH, LONG), (LONG, WIDTH)])
def test_swapped_shortest_and_longest_fail(tmp_path, lengths):
    events = run(lengths)
    for bit in range(8):
        events[f"shortest{bit}"], events[f"longest{bit}"] = events[f"longest{bit}"], events[f"shortest{bit}"]
    failures, _ = checked(tmp_path, events)
    assert any("exceeds" in failure for failure in failures)


def test_clock_outside_test_mode_fails(tmp_path):
    failures, figures = checked(tmp_path, run(clock_outside=True))
    early = cycles(0, ENTRY)
    assert figures["gated_edges_outside"] > early > 60
    assert failures == [f"the gated clock rises {early} times before entry",
                        f"the gated clock rises {figures['gated_edges_outside'] - early} times after exit"]


def test_unknown_register_fails(tmp_path):
    failures, figures = checked(tmp_path, run(unknown_at_read=True))
    assert "last unknown when read" in failures
    assert "width_last" not in figures


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(LogicError, match="no such file"):
        read_vcd(tmp_path / "absent.vcd")


def test_cut_short(tmp_path):
    path = write_vcd(tmp_path / "logic.vcd", run())
    path.write_text(path.read_text().split("$enddefinitions")[0])
    with pytest.raises(LogicError, match="no \\$enddefinitions"):
        read_vcd(path)


def test_garbled_value(tmp_path):
    path = write_vcd(tmp_path / "logic.vcd", run())
    path.write_text(path.read_text().replace("\n1!", "\nq!", 1))
    with pytest.raises(LogicError, match="'q' is not 0, 1, x or z"):
        read_vcd(path)


def test_missing_signal(tmp_path):
    events = run()
    del events["tin_d"]
    with pytest.raises(LogicError, match="no signal tin_d"):
        checked(tmp_path, events)


def test_command_line_error_prints_no_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nutask.logic", str(tmp_path / "absent.vcd")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert "failures" not in result.stdout
