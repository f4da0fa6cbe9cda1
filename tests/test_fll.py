"""Tests of the frequency-lock search bench's tables and result lines"""

import re
import shutil

import pytest

from gotphase import fll


def table_text(frequencies, header="# test table\n"):
    return header + "".join(f"{code} {frequency:.6e}\n" for code, frequency in enumerate(frequencies))


def ramp(at_16, ratio=1.02):
    return [at_16 * ratio ** (code - 16) for code in range(32)]


def test_table_reads_codes_in_order(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(table_text(ramp(4.0e6)))
    frequencies = fll.read_table(path)
    assert len(frequencies) == 32
    assert frequencies[16] == pytest.approx(4.0e6)
    assert frequencies[17] == pytest.approx(4.08e6)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(table_text(ramp(4.0e6)).replace("\n5 ", "\n5 x", 1))
    with pytest.raises(fll.BenchError, match=r"garbled.txt:7: not 'code frequency_hz'"):
        fll.read_table(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n5 ", "\n6 ", 1), "code 6 where 5 belongs"),
    (lambda text: text.rsplit("31 ", 1)[0], "31 codes, not 32"),
    (lambda text: text + "32 9.0e6\n", "more than 32 codes"),
    (lambda text: text.replace("\n3 ", "\n3 -", 1), "neither 0"),
    (lambda text: re.sub(r"(?m)^(3 \S+)$", r"\1 9", text), "extra fields"),
    (lambda text: text + "# late\n", "comment after the data"),
])
def test_malformed_table_fails(tmp_path, change, message):
    path = tmp_path / "bad.txt"
    path.write_text(change(table_text(ramp(4.0e6))))
    with pytest.raises(fll.BenchError, match=message):
        fll.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(fll.BenchError, match="no such table"):
        fll.read_table(tmp_path / "absent.txt")


def test_accepted_code_is_the_nearer_side_in_both_orders():
    # Counts 503 at code 16 and 514 at code 17
    assert fll.accepted_codes(ramp(503.5 / 128e-6, 514.5 / 503.5)) == [17]

    # Counts 510 at code 16 and 521 at code 17
    assert fll.accepted_codes(ramp(510.5 / 128e-6, 521.5 / 510.5)) == [16]


def test_codes_one_count_apart_are_both_accepted():
    # Counts 508 and 515 can read as 509 and 515, equally far from 512
    assert fll.accepted_codes(ramp(508.5 / 128e-6, 515.5 / 508.5)) == [16, 17]


def test_stopped_code_is_never_accepted():
    # Counts 502 at code 16, 513 at code 17 and 524 at code 18
    frequencies = ramp(502.5 / 128e-6, 1.022)
    assert fll.accepted_codes(frequencies) == [17]
    frequencies[17] = 0.0
    assert fll.accepted_codes(frequencies) == [16]


def test_table_with_no_running_code_accepts_none():
    assert fll.accepted_codes([0.0] * 32) == []


@pytest.mark.parametrize("accepted, code, lock_us, expected", [
    ([15], 15, 682.8, True),
    ([15], 16, 682.8, False),
    ([15], 15, -1.0, False),
    ([], 31, -1.0, True),
    ([], 31, 747.8, False),
])
def test_search_end_is_judged_against_the_accepted_codes(accepted, code, lock_us, expected):
    assert fll.judged(accepted, code, lock_us) is expected


def test_case_tables_have_the_best_code_of_their_title():
    expected = {"fll_code_0.txt": [0], "fll_code_31.txt": [31], "fll_middle.txt": [19], "fll_dip.txt": [16],
                "fll_stopped.txt": [9], "fll_stopped_high.txt": [23], "fll_dead.txt": []}
    assert sorted(path.name for path in fll.CASES) == sorted(expected)
    for path in fll.CASES:
        assert fll.accepted_codes(fll.read_table(path)) == expected[path.name]


def test_stimuli_run_on_the_typical_table():
    assert [run.plusargs for run in fll.STIMULI] == [
        ("+ck_late_us=12",), ("+ck_late_us=50",), ("+ck_pause_us=200", "+ck_pause_length_us=120")]
    assert {run.table.name for run in fll.STIMULI} == {"tt_027C_1v80.txt"}
    assert len({run.name for run in fll.STIMULI}) == len(fll.STIMULI)


def test_search_result_is_read_from_its_final_line():
    log = "gp_fll_tb: table read\ngp_fll_tb result: failures = 2, code = 19, lock_us = 682.8\n$finish\n"
    assert fll.search_result(log) == (2, 19, pytest.approx(682.8))


@pytest.mark.parametrize("log", [
    "gp_fll_tb: table read\n",
    "gp_fll_tb result: failures = x, code = 19, lock_us = 682.8\n",
    "gp_fll_tb result: failures = 0, code = 1, lock_us = 1.0\ngp_fll_tb result: failures = 0, code = 1, lock_us = 1.0\n",
])
def test_search_result_without_one_final_line_fails(log):
    with pytest.raises(fll.BenchError, match="result lines"):
        fll.search_result(log)


def test_reset_result_is_read_and_a_missing_line_fails():
    assert fll.reset_result("  2.002 us  LOCKED is x in reset\ngp_fll_reset_tb result: unknown_outputs = 1\n") == 1
    with pytest.raises(fll.BenchError, match="result lines"):
        fll.reset_result("gp_fll_reset_tb: reset released at 12.3 us\n")


def test_no_corner_table_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(fll, "TABLES", tmp_path / "tables")
    (tmp_path / "tables").mkdir()
    assert fll.main(["fll", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(fll.shutil, "which", lambda tool: None)
    assert fll.main(["fll", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().out == ""


def test_benches_pass_on_one_case_table(tmp_path, monkeypatch, capsys):
    assert shutil.which("iverilog"), "iverilog is not installed"
    tables = tmp_path / "tables"
    tables.mkdir()
    shutil.copy(fll.CASES[2], tables / "case.txt")
    monkeypatch.setattr(fll, "TABLES", tables)
    assert fll.main(["fll", str(tmp_path / "out")]) == 0
    assert capsys.readouterr().out == "failures = 0\nunknown_outputs = 0\n"


@pytest.fixture(scope="module")
def search_image(tmp_path_factory):
    assert shutil.which("iverilog"), "iverilog is not installed"
    folder = tmp_path_factory.mktemp("search")
    image = folder / "gp_fll_tb.vvp"
    fll.compile_bench(fll.SEARCH_BENCH, image, folder)
    return image


def test_search_misses_the_best_code_across_a_backward_step(search_image, tmp_path):
    # The search assumes a rising f(code), so it never measures code 15 here
    table = fll.ROOT / "tests" / "cases" / "fll_dip_miss.txt"
    assert fll.accepted_codes(fll.read_table(table)) == [15]
    failures, code, lock_us = fll.run_search(search_image, table, tmp_path)
    assert (failures, code) == (1, 16)
    assert lock_us == pytest.approx(682.8, abs=2)


def test_search_misses_by_two_codes_across_a_backward_step(search_image, tmp_path):
    # Counts 507 at 14 and 518 at 15 end the search on 14, and code 16 is never compared
    table = fll.ROOT / "tests" / "cases" / "fll_dip_two_codes.txt"
    assert fll.accepted_codes(fll.read_table(table)) == [16]
    failures, code, lock_us = fll.run_search(search_image, table, tmp_path)
    assert (failures, code) == (1, 14)
    assert lock_us == pytest.approx(682.8, abs=2)


def test_search_misses_a_pause_inside_one_window(search_image, tmp_path):
    # The gate never falls while CK is held, so the short count of code 16 is taken
    plusargs = ("+ck_pause_us=100", "+ck_pause_length_us=20")
    failures, code, lock_us = fll.run_search(search_image, fll.TYPICAL, tmp_path, plusargs, "pause_inside")
    assert (failures, code) == (1, 17)
    assert lock_us == pytest.approx(682.8, abs=2)


def test_pause_without_its_length_stops_the_bench(search_image, tmp_path):
    with pytest.raises(fll.BenchError, match="exited with 1"):
        fll.run_search(search_image, fll.TYPICAL, tmp_path, ("+ck_pause_us=100",), "pause_alone")
