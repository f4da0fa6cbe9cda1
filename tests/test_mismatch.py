"""Tests of the mismatch summary"""

import numpy as np
import pytest

from gotphase import mismatch


def write_samples(root, corner, rows):
    for number, row in enumerate(rows, start=1):
        folder = root / corner / "spec" / "phases" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        text = [f"measuring {folder}/phases.txt"]
        text += [f"{name} = {value}" for name, value in row.items()]
        (folder / "post.log").write_text("\n".join(text) + "\n")


def row(spacing01, error, stray=0, rotation=1):
    return {"rotation_ok": rotation, "spacing_error_deg": error, "spacing01_deg": spacing01, "stray_edges": stray}


# Known answers

def test_known_sigma_and_worst(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [row(44.5, 0.6), row(45.5, 1.2), row(45.0, 0.3)])
    summary = mismatch.summarise(tmp_path / "ss_n40C_1v62", "ss_n40C_1v62", 3)
    assert summary["sigma_deg"] == pytest.approx(0.5)
    assert summary["worst_error_deg"] == pytest.approx(1.2)
    assert summary["worst_sample"] == "2"
    assert summary["outside"] == 0
    assert summary["met"] is True


def test_sigma_target_by_corner(tmp_path):
    rows = [row(44.45, 0.6), row(45.55, 0.6)]
    write_samples(tmp_path, "tt_027C_1v80", rows)
    write_samples(tmp_path, "ff_n40C_1v98", rows)
    # sigma 0.778 misses both targets, 0.5 at tt and 0.55 elsewhere
    assert np.std([44.45, 45.55], ddof=1) == pytest.approx(0.7778, abs=1e-4)
    assert mismatch.summarise(tmp_path / "tt_027C_1v80", "tt_027C_1v80", 2)["sigma_target_deg"] == 0.5
    assert mismatch.summarise(tmp_path / "ff_n40C_1v98", "ff_n40C_1v98", 2)["met"] is False


# Worst pick in both orders

@pytest.mark.parametrize("errors, worst, sample", [([2.7, 1.0, 0.4], 2.7, "1"), ([0.4, 1.0, 2.7], 2.7, "3")])
def test_worst_in_both_orders(tmp_path, errors, worst, sample):
    write_samples(tmp_path, "ss_125C_1v62", [row(45.0 + index * 0.1, error) for index, error in enumerate(errors)])
    summary = mismatch.summarise(tmp_path / "ss_125C_1v62", "ss_125C_1v62", 3)
    assert summary["worst_error_deg"] == pytest.approx(worst)
    assert summary["worst_sample"] == sample
    assert summary["outside"] == 1
    assert summary["met"] is False


def test_stray_edge_or_lost_rotation_misses(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [row(45.0, 0.2, stray=2), row(45.1, 0.2, rotation=0)])
    summary = mismatch.summarise(tmp_path / "ss_n40C_1v62", "ss_n40C_1v62", 2)
    assert (summary["stray"], summary["unrotated"], summary["met"]) == (1, 1, False)


# Inputs that must fail

def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [row(45.0, 0.2), {"rotation_ok": 1, "spacing01_deg": 45.0, "stray_edges": 0}])
    with pytest.raises(mismatch.MismatchError, match="no spacing_error_deg"):
        mismatch.summarise(tmp_path / "ss_n40C_1v62", "ss_n40C_1v62", 2)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [row(45.0, 0.2), row(45.1, 0.3)])
    with pytest.raises(mismatch.MismatchError, match="2 sample folders"):
        mismatch.summarise(tmp_path / "ss_n40C_1v62", "ss_n40C_1v62", 3)


def test_garbled_value_fails(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [row(45.0, 0.2), row("4x.1", 0.3)])
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.summarise(tmp_path / "ss_n40C_1v62", "ss_n40C_1v62", 2)


def test_command_fails_on_a_missed_target(tmp_path, capsys):
    write_samples(tmp_path, "ss_n40C_1v62", [row(45.0, 0.2), row(45.1, 2.6)])
    assert mismatch.main([str(tmp_path), "ss_n40C_1v62", "--samples", "2"]) == 1
    assert "missed" in capsys.readouterr().out
