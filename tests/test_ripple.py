"""Tests of the supply ripple measurement"""

import subprocess
import sys
from pathlib import Path

import pytest

from gotphase import phases, ripple

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def measure(name):
    return ripple.measure(phases.read_table(CASES / name))


def run(name):
    return subprocess.run([sys.executable, "-m", "gotphase.ripple", "--data", str(CASES / name)],
                          cwd=ROOT, capture_output=True, text=True)


# Known answers

def test_ripple_source_is_read_from_its_column():
    figures = measure("ripple_above.txt")
    assert figures["ripple_mhz"] == pytest.approx(1.25, rel=1e-4)
    assert figures["ripple_mv"] == pytest.approx(50.0, rel=1e-4)
    assert figures["ripple_cycles"] == pytest.approx(3.0, rel=1e-3)
    assert figures["periods"] == 8


def test_even_spacing_under_ripple():
    figures = measure("ripple_above.txt")
    assert figures["rotation_ok"] == 1
    assert figures["stray_edges"] == 0
    assert figures["rdy_low"] == 0
    assert figures["spacing_worst_deg"] == pytest.approx(45.0, abs=1e-3)


# Peak pick in both orders

def test_peak_above_the_mean_is_picked():
    figures = measure("ripple_above.txt")
    # Periods 250, 251, 250 and 249.4 ns twice: mean 250.1 ns, peak 0.9 ns above it
    assert figures["period_mean_ns"] == pytest.approx(250.1, abs=1e-3)
    assert figures["period_dev_pct"] == pytest.approx(100 * 0.9 / 250.1, abs=1e-4)


def test_peak_below_the_mean_is_picked():
    figures = measure("ripple_below.txt")
    # Periods 250, 249, 250 and 250.6 ns twice: mean 249.9 ns, peak 0.9 ns below it
    assert figures["period_mean_ns"] == pytest.approx(249.9, abs=1e-3)
    assert figures["period_dev_pct"] == pytest.approx(100 * 0.9 / 249.9, abs=1e-4)


def test_worst_spacing_of_one_cycle_is_found():
    figures = measure("ripple_skewed.txt")
    # PH3 late by 1.5 degrees and PH4 by 0.5 degree in one cycle
    assert figures["spacing_worst_deg"] == pytest.approx(46.5, abs=1e-3)
    assert figures["spacing_min_deg"] == pytest.approx(44.0, abs=1e-3)
    assert figures["spacing_max_deg"] == pytest.approx(46.5, abs=1e-3)


# Inputs that must fail

@pytest.mark.parametrize("name, words", [
    ("ripple_garbled.txt", "not a number"),
    ("ripple_flat.txt", "no ripple was applied"),
    ("ripple_short.txt", "fewer than 6"),
    ("ripple_absent.txt", "can't read"),
])
def test_bad_input_fails_with_a_clear_error(name, words):
    with pytest.raises(phases.MeasurementError, match=words):
        measure(name)
    done = run(name)
    assert done.returncode != 0
    assert words in done.stderr
    assert "period_dev_pct" not in done.stdout


def test_command_prints_each_figure_once():
    done = run("ripple_above.txt")
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    for name in ("period_dev_pct", "spacing_worst_deg", "ripple_mhz", "rotation_ok"):
        assert names.count(name) == 1
