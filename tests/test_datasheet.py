"""Tests of the results table's readers and its worst values"""

import pytest

from gotphase import datasheet

CORNERS = ["tt_027C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_n40C_1v98"]

ABOUT_FREQ = "output frequency at the best trim code, every corner, extracted core"
ABOUT_JITTER = "output period jitter estimated from .noise, model"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
EXTRACTED = "* The cells of bench trim\n* gp_ring, extracted by Magic\n.subckt gp_ring VDD VSS\n.ends\n"


def make_run(folder, frequencies, status="met on the schematic"):
    """A run folder with the trimmed frequency at each corner and a jitter row that was not measured."""
    lines = ["row,where,value,unit,netlist"]
    lines += [f"freq_trimmed,{corner},{value},MHz,schematic" for corner, value in zip(CORNERS, frequencies)]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    worst = min(zip(frequencies, CORNERS), key=lambda pair: min(pair[0] - 3.94, 4.06 - pair[0]))
    (folder / "table.md").write_text(
        HEADER
        + f"| {ABOUT_FREQ} | at least 3.94, at most 4.06 | {worst[0]:.5g} | MHz | {worst[1]} | "
        + f"{min(frequencies):.5g} | {max(frequencies):.5g} | {status} |\n"
        + f"| {ABOUT_JITTER} | at most 100 |  | ps |  |  |  | not measured (stretch) |\n")
    for corner in CORNERS:
        (folder / "trim" / corner).mkdir(parents=True)
        (folder / "trim" / corner / "cells.spice").write_text(EXTRACTED)
    return folder


def results_by_name(folder):
    rows, corners = datasheet.read_config()
    return {result.row.name: result for result in datasheet.collect(folder, rows)}, corners


@pytest.mark.parametrize("frequencies", [[4.02, 3.945, 4.05, 3.99], [3.99, 4.05, 3.945, 4.02]])
def test_worst_is_nearest_a_limit_in_both_orders(tmp_path, frequencies):
    print("checking the worst frequency in", frequencies)
    results, corners = results_by_name(make_run(tmp_path, frequencies))
    line = datasheet.row_lines([results["freq_trimmed"]], corners)[0]
    where = CORNERS[frequencies.index(3.945)]
    assert line[2:6] == [f"{value:.5g}" for value in frequencies]
    assert line[6:9] == ["3.945", "4.05", f"{where} (of 4)"]
    assert line[9:] == ["extracted core", "met"]


def test_a_row_out_of_its_limits_is_missed(tmp_path):
    results, corners = results_by_name(make_run(tmp_path, [4.02, 4.07, 4.0, 3.99], "missed on the schematic"))
    assert datasheet.row_lines([results["freq_trimmed"]], corners)[0][-1] == "missed"


def test_rows_without_values_are_printed_as_not_measured(tmp_path):
    results, corners = results_by_name(make_run(tmp_path, [4.02, 3.945, 4.05, 3.99]))
    line = datasheet.row_lines([results["jitter"]], corners)[0]
    assert line[-1].startswith("not measured (stretch): ")

    # A row that the run's table lacks altogether is printed too
    line = datasheet.row_lines([results["model_code_typical"]], corners)[0]
    assert line[-1].startswith("not measured: the run's table has no such row")


@pytest.mark.parametrize("damage", ["freq_trimmed,tt_027C_1v80,4.0x,MHz,schematic\n", "freq_trimmed,tt_027C_1v80\n",
                                    "spacing_typo,tt_027C_1v80,45.0,deg,schematic\n"])
def test_garbled_values_fail(tmp_path, damage):
    folder = make_run(tmp_path, [4.02, 3.945, 4.05, 3.99])
    with open(folder / "values.csv", "a") as handle:
        handle.write(damage)
    with pytest.raises(datasheet.DatasheetError):
        results_by_name(folder)


def test_values_that_disagree_with_the_table_fail(tmp_path):
    folder = make_run(tmp_path, [4.02, 3.945, 4.05, 3.99])
    (folder / "values.csv").write_text((folder / "values.csv").read_text().replace("3.945", "3.955"))
    with pytest.raises(datasheet.DatasheetError, match="Least"):
        results_by_name(folder)


def test_missing_values_fail_and_write_nothing(tmp_path):
    (tmp_path / "run").mkdir()
    folder = make_run(tmp_path / "run", [4.02, 3.945, 4.05, 3.99])
    (folder / "values.csv").unlink()
    target = tmp_path / "results.rst"
    assert datasheet.main([str(folder), "--name", "a test run", "--out", str(target)]) == 1
    assert not target.exists()
