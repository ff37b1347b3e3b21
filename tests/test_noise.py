# ==============================================================================
# test_noise.py  noise figures on hand-made run folders
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nutask.noise import (DataError, figures_from_log, ktc_uv, measure, resistor_totals,
                          thermal_density)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"


def run(folder, *extra):
    return subprocess.run([sys.executable, "-m", "nutask.noise", "--dir", str(folder), "--temp", "27", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ktc_of_five_picofarads():
    assert ktc_uv(300.0) == pytest.approx(28.78, abs=0.01)


def test_thermal_noise_of_one_kilohm():
    assert thermal_density(1e3, 300.0) == pytest.approx(4.07e-9, rel=1e-3)


def test_case_folder():
    result = run(CASES)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    # 1600 uV at OUT1 over a gain of 8
    assert values["input_uv"] == pytest.approx(200.0, rel=1e-3)
    # the comparator's rbody parts 300 and 400 uV in quadrature, not the bias resistor
    assert values["offset_r_uv"] == pytest.approx(500.0 / 8, rel=1e-3)
    total = math.hypot(200.0, ktc_uv(300.15))
    assert values["total_uv"] == pytest.approx(total, rel=1e-3)
    assert values["margin_sigma"] == pytest.approx(10e3 / total, rel=1e-3)
    assert values["high_po_ratio"] == pytest.approx(1.0, abs=0.01)
    assert values["xhigh_po_ratio"] < 0.01


def test_margin_falls_with_gain():
    base = figures_from_log((CASES / "run.log").read_text())
    parts = resistor_totals((CASES / "noise_totals.txt").read_text(), "xcomp")
    halved = dict(base, gain=base["gain"] / 2)
    assert measure(halved, parts, 27)["margin_sigma"] < measure(base, parts, 27)["margin_sigma"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("gain ", "gain_typo ", "no gain"),
    ("8.000000e+00", "8.0e+0x", "not a number"),
])
def test_bad_figure_fails(tmp_path, old, new, message):
    shutil.copy(CASES / "noise_totals.txt", tmp_path)
    (tmp_path / "run.log").write_text((CASES / "run.log").read_text().replace(old, new))
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_no_resistor_fails():
    with pytest.raises(DataError, match="no resistor"):
        resistor_totals((CASES / "noise_totals.txt").read_text(), "xfollow")


def test_no_temperature_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nutask.noise", "--dir", str(CASES)], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "temperature" in result.stderr
