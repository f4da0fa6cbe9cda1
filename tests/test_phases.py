"""Tests of the phase measurement"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gotphase import phases

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def measure(name, **options):
    return phases.measure(phases.read_table(CASES / name), 5.7e-6, **options)


def run(name):
    return subprocess.run([sys.executable, "-m", "gotphase.phases", "--data", str(CASES / name), "--stop", "5.7e-6"],
                          cwd=ROOT, capture_output=True, text=True)


# Known answers

def test_good_case_gives_known_figures():
    figures = measure("good.txt")
    assert figures["rotation_ok"] == 1
    assert figures["spacing_deg"] == pytest.approx([45.0] * 8, abs=1e-4)
    assert figures["spacing01_deg"] == pytest.approx(45.0, abs=1e-4)
    assert figures["fout_mhz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(80.0, rel=1e-6)
    # First good cycle ends one period after the first PH0 edge at 1.001 us
    assert figures["startup_us"] == pytest.approx(1.251 - 0.2, abs=1e-4)
    # One-period average of a ramp that reaches 0.65 V at 0.8 us
    assert figures["bias_settle_us"] == pytest.approx(0.677, abs=0.01)


def test_factor_of_two_in_frequency_is_seen():
    assert measure("double.txt")["fout_mhz"] == pytest.approx(8.0, rel=1e-6)


def test_late_start_moves_startup():
    assert measure("late_start.txt")["startup_us"] == pytest.approx(1.751 - 0.2, abs=1e-4)


def test_skew_shows_in_the_right_spacings_with_sign():
    spacing = measure("skewed.txt")["spacing_deg"]
    assert spacing[2] == pytest.approx(47.0, abs=1e-4)
    assert spacing[3] == pytest.approx(43.0, abs=1e-4)
    assert spacing[0] == pytest.approx(45.0, abs=1e-4)


def test_largest_spacing_error_known_answer():
    assert measure("good.txt")["spacing_error_deg"] == pytest.approx(0.0, abs=1e-4)
    assert measure("skewed.txt")["spacing_error_deg"] == pytest.approx(2.0, abs=1e-4)


def test_good_case_has_no_stray_edges():
    assert measure("good.txt")["stray_edges"] == 0


def test_burst_before_the_rotation_counts_every_edge():
    figures = measure("glitch_start.txt")
    # Five 4 ns pulses on each of the eight phases, two edges each
    assert figures["stray_edges"] == 80
    assert figures["rotation_ok"] == 1
    assert figures["startup_us"] == pytest.approx(1.251 - 0.2, abs=1e-4)


def test_stray_edges_count_short_pulses_only():
    period = 250e-9
    rises = np.array([0.0, 100e-9, 250e-9])
    falls = np.array([50e-9, 110e-9, 375e-9])
    # The 10 ns pulse at 100 ns is bounded by two edges; the 50 ns pulse by two more
    assert phases.stray_edges([(None, rises, falls)], period) == 4
    assert phases.stray_edges([(None, rises, falls)], period / 10) == 0


def test_pulse_that_misses_the_rail_fails_rotation():
    figures = measure("weak_pulse.txt")
    assert figures["rotation_ok"] == 0
    assert "startup_us" not in figures


def test_swapped_edges_fail_rotation():
    figures = measure("swapped.txt")
    assert figures["rotation_ok"] == 0
    assert "startup_us" not in figures


def test_bunched_phases_fail_rotation():
    figures = measure("bunched.txt")
    assert figures["rotation_ok"] == 0
    assert figures["spacing01_deg"] == pytest.approx(2.0, abs=1e-3)
    assert "startup_us" not in figures


def test_reversed_order_fails_rotation():
    figures = measure("reversed.txt")
    assert figures["rotation_ok"] == 0
    assert figures["spacing01_deg"] == pytest.approx(315.0, abs=1e-4)


def test_dead_ctat_cell_withholds_bias_settling():
    figures = measure("ctat_dead.txt")
    assert "bias_settle_us" not in figures
    assert "never started" in figures["bias_error"]
    done = run("ctat_dead.txt")
    assert "bias_settle_us" not in done.stdout
    assert "never started" in done.stderr


def test_supply_current_sign():
    table = phases.read_table(CASES / "good.txt")
    assert np.all(phases.supply_current(table) > 0)


# Worst-case pick in both orders

def test_worst_pick_in_both_orders():
    assert phases.worst([46.0, 44.5], 45.0) == 46.0
    assert phases.worst([44.5, 46.0], 45.0) == 46.0
    assert phases.worst([43.0, 46.5], 45.0) == 43.0
    assert phases.worst([46.5, 43.0], 45.0) == 43.0


def test_largest_error_pick_in_both_orders():
    assert phases.largest_error([45.0, 47.6, 44.0, 45.0]) == pytest.approx(2.6)
    assert phases.largest_error([45.0, 44.0, 47.6, 45.0]) == pytest.approx(2.6)
    assert phases.largest_error([42.1, 46.0, 45.0]) == pytest.approx(2.9)
    assert phases.largest_error([46.0, 45.0, 42.1]) == pytest.approx(2.9)


def test_largest_error_refuses_a_missing_spacing():
    with pytest.raises(phases.MeasurementError, match="missing"):
        phases.largest_error([45.0, np.nan, 45.0])
    with pytest.raises(phases.MeasurementError, match="missing"):
        phases.largest_error([])


def test_rising_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 0.0, 4.0])
    assert phases.rising_crossings(time, value, 1.0) == pytest.approx([0.5, 3.25])


# Inputs that must fail

@pytest.mark.parametrize("name, words", [
    ("garbled.txt", "not a number"),
    ("truncated.txt", "before the stop time"),
    ("missing_edge.txt", "PH5 has no single rising edge"),
    ("absent.txt", "can't read"),
])
def test_bad_input_fails_with_a_clear_error(name, words):
    with pytest.raises(phases.MeasurementError, match=words):
        measure(name)
    done = run(name)
    assert done.returncode != 0
    assert words in done.stderr
    assert "rotation_ok" not in done.stdout


def test_short_row_fails(tmp_path):
    lines = (CASES / "good.txt").read_text().split("\n")
    lines[100] = " ".join(lines[100].split()[:-1])
    (tmp_path / "short.txt").write_text("\n".join(lines))
    with pytest.raises(phases.MeasurementError, match="line 101 has 14 values"):
        phases.measure(phases.read_table(tmp_path / "short.txt"), 5.7e-6)


def test_command_prints_each_figure():
    done = run("good.txt")
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names.count("spacing_deg") == 8
    for name in ("rotation_ok", "spacing_error_deg", "spacing01_deg", "fout_mhz", "stray_edges", "startup_us", "idd_ua", "bias_settle_us"):
        assert names.count(name) == 1
