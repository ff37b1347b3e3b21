# ==============================================================================
# test_fingers.py  joining the fingers of an extracted cell
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from nutask.fingers import NetlistError, join, parse_device

ROOT  = Path(__file__).resolve().parents[1]
SHUNT = ROOT / "tests" / "cases" / "fingers" / "shunt.spice"


def joined_devices():
    lines = join(SHUNT.read_text().splitlines())
    return [device for device in map(parse_device, lines) if device], lines


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_parallel_fingers_become_one_device():
    devices, _ = joined_devices()
    shunt = [d for d in devices if d["params"]["l"] == 0.5]
    assert len(shunt) == 1
    p = shunt[0]["params"]
    assert p["w"] == pytest.approx(300)
    assert p["nf"] == 3
    assert (shunt[0]["drain"], shunt[0]["source"]) == ("LA", "VSS")
    assert p["ad"] == pytest.approx(87)
    assert p["pd"] == pytest.approx(601.74)
    assert p["as"] == pytest.approx(43.5)
    assert p["ps"] == pytest.approx(300.87)


def test_other_sizes_and_elements_are_kept():
    devices, lines = joined_devices()
    assert [d["params"]["w"] for d in devices if d["params"]["l"] == 1] == [4]
    assert any(line.startswith("X4 G VSS sky130_fd_pr__cap_mim_m3_1") for line in lines)
    assert "C0 LA VSS 1.2e-13" in lines
    assert lines[-1] == ".ends shunt"


def test_shorted_dummy_is_dropped():
    _, lines = joined_devices()
    assert not any(line.startswith("X3 ") for line in lines)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        join(["X0 A B C D sky130_fd_pr__nfet_01v8 ad=1 pd=x as=1 ps=1 w=1 l=1"])


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        join(["X0 A B C D sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=1"])


def test_command_refuses_a_file_without_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    result = subprocess.run([sys.executable, "-m", "nutask.fingers", str(source),
                             str(tmp_path / "out.spice")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no .subckt" in result.stderr
    assert not (tmp_path / "out.spice").exists()
