"""Tests of the code-step measurement"""

import subprocess
import sys
from pathlib import Path

import pytest

from gotphase import code_step
from gotphase.phases import MeasurementError, read_table

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def measure(name):
    return code_step.measure(read_table(CASES / name))


def run(name):
    return subprocess.run([sys.executable, "-m", "gotphase.code_step", "--data", str(CASES / name)],
                          cwd=ROOT, capture_output=True, text=True)


# Known answers

def test_good_case_gives_known_figures():
    figures = measure("code_step_good.txt")
    assert figures["stray_edges"] == 0
    assert figures["rotation_ok"] == 1
    # PH3 lags 1.5 degrees in one cycle after the step
    assert figures["spacing_deg"] == pytest.approx([43.5, 46.5], abs=1e-3)
    assert figures["rdy_low_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["rdy_low_share"] == pytest.approx(1.5 / 1.8, abs=1e-6)
    assert figures["vrep_error0_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vrep_error31_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["fout0_mhz"] == pytest.approx(4.0, rel=1e-6)


# The worst error wins whichever macro holds it

def test_larger_error_at_code_0_is_picked():
    assert measure("code_step_low_worse.txt")["vrep_error_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_larger_error_at_code_31_is_picked():
    assert measure("code_step_high_worse.txt")["vrep_error_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_lost_rotation_after_the_step_is_seen():
    figures = measure("code_step_broken.txt")
    assert figures["rotation_ok"] == 0
    assert figures["spacing_deg"][0] < 42.5


# Files that must fail

def test_truncated_file_fails():
    with pytest.raises(MeasurementError, match="before the stop time"):
        measure("code_step_truncated.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        measure("code_step_garbled.txt")


def test_missing_file_fails_the_script():
    result = run("code_step_absent.txt")
    assert result.returncode != 0
    assert "can't read" in result.stderr
    assert "=" not in result.stdout


def test_script_prints_figures():
    result = run("code_step_good.txt")
    assert result.returncode == 0, result.stderr
    assert "vrep_error_mv = -3" in result.stdout
