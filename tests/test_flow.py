# ==============================================================================
# test_flow.py  flow figures from written timing and routing reports
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from nutask.flow import FlowError, main, read_timing, route_violations, worst_slacks

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def timing_file(folder, corner, setup, hold, untimed="0"):
    path = folder / f"timing_{corner}.txt"
    path.write_text(f"corner = {corner}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
                    f"untimed_registers = {untimed}\n")
    return path


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_timing_read_as_written(tmp_path):
    result = read_timing(timing_file(tmp_path, "slow", "22.7610", "-0.0450"))
    assert result == {"corner": "slow", "setup_slack_ns": 22.761, "hold_slack_ns": -0.045}


# Setup is worst at the slow corner and hold at the fast one, then the reverse.
@pytest.mark.parametrize("slow, fast, setup, hold", [
    (("3.5", "0.40"), ("9.0", "0.12"), 3.5, 0.12),
    (("9.0", "0.12"), ("3.5", "0.40"), 3.5, 0.12),
])
def test_worst_over_corners(tmp_path, slow, fast, setup, hold):
    results = [read_timing(timing_file(tmp_path, "slow", *slow)), read_timing(timing_file(tmp_path, "fast", *fast))]
    assert worst_slacks(results) == {"setup_slack_ns": setup, "hold_slack_ns": hold}
    assert worst_slacks(results[::-1]) == {"setup_slack_ns": setup, "hold_slack_ns": hold}


def test_one_corner_is_not_enough(tmp_path):
    with pytest.raises(FlowError, match="exactly the corners"):
        worst_slacks([read_timing(timing_file(tmp_path, "slow", "1", "1"))])


def test_same_corner_twice(tmp_path):
    first = read_timing(timing_file(tmp_path, "slow", "1", "1"))
    with pytest.raises(FlowError, match="exactly the corners"):
        worst_slacks([first, first])


def test_missing_timing_file(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        read_timing(tmp_path / "timing_slow.txt")


def test_unconstrained_slack(tmp_path):
    with pytest.raises(FlowError, match="no constrained path"):
        read_timing(timing_file(tmp_path, "fast", "1000000000000000019884624838656.0000", "0.1"))


def test_untimed_register(tmp_path):
    with pytest.raises(FlowError, match="no timed path"):
        read_timing(timing_file(tmp_path, "fast", "1", "0.1", untimed="3"))


@pytest.mark.parametrize("text, message", [
    ("corner = slow\nsetup_slack_ns = 1.0\nhold_slack_ns = 0.2\n", "no untimed_registers"),
    ("corner = slow\nsetup_slack_ns = 1.0\nhold_slack_ns = nan\nuntimed_registers = 0\n", "no constrained path"),
    ("corner = slow\nsetup_slack_ns = 1.0 ns\nhold_slack_ns = 0.2\nuntimed_registers = 0\n", "not a number"),
    ("corner = slow\nworst slack 1.0\nhold_slack_ns = 0.2\nuntimed_registers = 0\n", "unexpected line"),
    ("corner = slow\nsetup_slack_ns = 1\nsetup_slack_ns = 2\nhold_slack_ns = 0.2\nuntimed_registers = 0\n",
     "given twice"),
])
def test_garbled_timing(tmp_path, text, message):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    with pytest.raises(FlowError, match=message):
        read_timing(path)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_clean_route_takes_last_pass():
    assert route_violations(CASES / "route_clean.log", CASES / "route_clean.rpt") == 0


def test_violations_left():
    assert route_violations(CASES / "route_left.log", CASES / "route_left.rpt") == 2


def test_report_disagrees_with_log():
    with pytest.raises(FlowError, match="2 markers"):
        route_violations(CASES / "route_clean.log", CASES / "route_left.rpt")


def test_router_without_count():
    with pytest.raises(FlowError, match="no count"):
        route_violations(CASES / "route_unfinished.log", CASES / "route_clean.rpt")


def test_missing_route_report(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        route_violations(CASES / "route_clean.log", tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command(tmp_path, slow, fast, route="clean"):
    return [sys.executable, "-m", "nutask.flow",
            "--timing", str(timing_file(tmp_path, "slow", *slow)), str(timing_file(tmp_path, "fast", *fast)),
            "--route-log", str(CASES / f"route_{route}.log"),
            "--route-report", str(CASES / f"route_{route}.rpt")]


def test_prints_three_figures(tmp_path):
    run = subprocess.run(command(tmp_path, ("22.76", "0.217"), ("22.24", "0.101")),
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["setup_slack_ns = 22.2400", "hold_slack_ns = 0.1010", "route_violations = 0"]


def test_failure_prints_no_figure(tmp_path):
    run = subprocess.run(command(tmp_path, ("22.76", "0.217"), ("22.24", "0.101"), route="unfinished"),
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "no count" in run.stderr


def test_main_rejects_garbled_corner(tmp_path, capsys):
    path = timing_file(tmp_path, "slow", "x", "0.1")
    status = main(["--timing", str(path), str(timing_file(tmp_path, "fast", "1", "0.1")),
                   "--route-log", str(CASES / "route_clean.log"), "--route-report", str(CASES / "route_clean.rpt")])
    assert status == 1
    assert capsys.readouterr().out == ""
