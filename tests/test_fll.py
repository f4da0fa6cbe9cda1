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


def test_case_tables_have_the_best_code_of_their_title():
    expected = {"fll_code_0.txt": [0], "fll_code_31.txt": [31], "fll_middle.txt": [19], "fll_dip.txt": [16],
                "fll_stopped.txt": [9]}
    assert sorted(path.name for path in fll.CASES) == sorted(expected)
    for path in fll.CASES:
        assert fll.accepted_codes(fll.read_table(path)) == expected[path.name]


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


def test_search_misses_the_best_code_across_a_backward_step(tmp_path):
    # The search assumes a rising f(code), so it never measures code 15 here
    assert shutil.which("iverilog"), "iverilog is not installed"
    table = fll.ROOT / "tests" / "cases" / "fll_dip_miss.txt"
    assert fll.accepted_codes(fll.read_table(table)) == [15]
    image = tmp_path / "gp_fll_tb.vvp"
    fll.compile_bench(fll.SEARCH_BENCH, image, tmp_path)
    failures, code, lock_us = fll.run_search(image, table, tmp_path)
    assert (failures, code) == (1, 16)
    assert lock_us == pytest.approx(682.8, abs=2)
