"""Tests of the spacing split"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gotphase import split
from gotphase.phases import MeasurementError, read_table

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
PARTS = ("ring01_deg", "converter01_deg", "latch_buffer01_deg")


def measure(name):
    return split.measure(read_table(CASES / name))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "gotphase.split", *arguments], cwd=ROOT, capture_output=True, text=True)


# Known answers

def test_ideal_chain_puts_everything_in_the_ring():
    figures = measure("split_ideal.txt")
    assert figures["spacing01_deg"] == pytest.approx(45.0, abs=1e-4)
    assert figures["ring01_deg"] == pytest.approx(45.0, abs=1e-4)
    assert figures["converter01_deg"] == pytest.approx(0.0, abs=1e-4)
    assert figures["latch_buffer01_deg"] == pytest.approx(0.0, abs=1e-4)
    assert figures["converter_delay_ns"] == pytest.approx(12.0, abs=1e-4)
    assert figures["latch_delay_ns"] == pytest.approx(3.7, abs=1e-4)
    assert figures["buffer_delay_ns"] == pytest.approx(0.6, abs=1e-4)
    assert figures["fout_mhz"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("name, ring, converter, latch_buffer", [
    ("split_ring_first.txt", 46.0, -0.5, 0.25),
    ("split_converter_first.txt", 44.75, 1.5, -0.75),
])
def test_unequal_parts_land_in_their_own_figures(name, ring, converter, latch_buffer):
    figures = measure(name)
    assert figures["ring01_deg"] == pytest.approx(ring, abs=1e-4)
    assert figures["converter01_deg"] == pytest.approx(converter, abs=1e-4)
    assert figures["latch_buffer01_deg"] == pytest.approx(latch_buffer, abs=1e-4)
    assert figures["latch01_deg"] == pytest.approx(latch_buffer, abs=1e-4)
    assert figures["buffer01_deg"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("name", ["split_ideal.txt", "split_ring_first.txt", "split_converter_first.txt"])
def test_parts_add_up_to_the_spacing(name):
    figures = measure(name)
    assert sum(figures[part] for part in PARTS) == pytest.approx(figures["spacing01_deg"], abs=1e-9)
    worst = sum(figures[f"worst_{part}_deg"] for part in ("ring", "converter", "latch_buffer"))
    assert worst == pytest.approx(figures["worst_spacing_deg"], abs=1e-9)


def test_worst_pair_is_found_and_split():
    figures = measure("split_ring_first.txt")
    assert figures["worst_pair"] == 4
    assert figures["worst_spacing_deg"] == pytest.approx(47.0, abs=1e-4)
    assert figures["worst_ring_deg"] == pytest.approx(46.0, abs=1e-4)
    assert figures["worst_converter_deg"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["worst_latch_buffer_deg"] == pytest.approx(1.5, abs=1e-4)
    assert figures["spacing_error_deg"] == pytest.approx(2.0, abs=1e-4)
    assert measure("split_converter_first.txt")["worst_pair"] == 0


# Files that must fail

def test_stopped_clock_fails():
    with pytest.raises(MeasurementError, match="CK90"):
        measure("split_dead_clock.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        measure("split_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="can't read"):
        measure("split_absent.txt")


def test_phases_file_without_the_chain_fails():
    with pytest.raises(MeasurementError, match="no column"):
        measure("good.txt")


def test_command_prints_figures_and_fails_on_a_bad_file():
    good = run("--data", str(CASES / "split_ring_first.txt"))
    assert good.returncode == 0, good.stderr
    assert "spacing01_deg = 45.75" in good.stdout
    bad = run("--data", str(CASES / "split_garbled.txt"))
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "split: error" in bad.stderr


# Summary of a run folder

def write_run(folder, corner, rows):
    for number, row in rows.items():
        sample = folder / "spec" / "split" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        if row is None:
            continue
        ring, converter, latch_buffer = row
        lines = [f"spacing01_deg = {ring + converter + latch_buffer}", f"ring01_deg = {ring}",
                 f"converter01_deg = {converter}", f"latch_buffer01_deg = {latch_buffer}",
                 f"spacing_error_deg = {abs(ring + converter + latch_buffer - 45)}"]
        (sample / "post.log").write_text("splitting split.txt\n" + "\n".join(lines) + "\n")


def test_summary_gives_sigma_and_covariances(tmp_path, capsys):
    rows = {1: (45.0, 0.5, -0.2), 2: (45.2, -0.3, 0.1), 3: (44.9, 0.1, 0.0), 4: (45.1, -0.4, 0.3)}
    write_run(tmp_path, "tt_027C_1v80", rows)
    assert split.summary(tmp_path, 4) == 0
    text = capsys.readouterr().out
    data = np.array(list(rows.values()))
    covariance = np.cov(data, rowvar=False, ddof=1)
    assert f"| spacing01_deg | {data.sum(axis=1).mean():.4f} | {data.sum(axis=1).std(ddof=1):.4f} |" in text
    assert f"| converter | {covariance[1, 0]:.4f} | {covariance[1, 1]:.4f} | {covariance[1, 2]:.4f} |" in text
    assert f"sigma rebuilt from the covariances: {data.sum(axis=1).std(ddof=1):.4f} deg" in text


def test_summary_counts_a_sample_without_figures(tmp_path, capsys):
    write_run(tmp_path, "ss_n40C_1v62", {1: (45.0, 0.1, 0.0), 2: (45.1, 0.0, 0.1), 3: None})
    assert split.summary(tmp_path, 3) == 1
    assert "samples without figures: 3" in capsys.readouterr().out
    assert split.summary(tmp_path / "absent", 3) == 1
