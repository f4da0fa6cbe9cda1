"""Tests of the run plots' readers"""

import numpy as np
import pytest

from gotphase import plot

DRIFT = "drift/tt_027C_1v80_temp_27_vdd_1.8"


def make_drift(run, corners=("tt_027C_1v80", "ss_125C_1v62", "ff_n40C_1v98")):
    for corner in corners:
        folder = run / f"drift/{corner}_temp_27_vdd_1.8"
        folder.mkdir(parents=True)
        (folder / "supply.log").write_text("point search 16 4.07E+06 2E-05 0.84\npoint reference 15 4.02E+06 8E-05 0.83\n"
                                           "point supply_1v62 15 3.99E+06 1E-05 0.82\n")
        (folder / "temp_n40.log").write_text("point temp_n40 15 3.96E+06 2E-06 0.67\n")
        (folder / "temp_125.log").write_text("point temp_125 15 3.95E+06 2E-05 1.15\n")
    return run


def test_points_known_answer(tmp_path):
    log = tmp_path / "search.log"
    log.write_text("ngspice text\npoint search 16 4.41804E+06 5.18E-05 0.69205\npoint below 9 3.94484E+06 4.8E-06 0.614725\n")
    assert plot.read_points(log) == [("search", 16, 4.41804e6), ("below", 9, 3.94484e6)]


@pytest.mark.parametrize("line", ["point search 16 4.4E+06 5E-05\n", "point search 16 4.4E+0x 5E-05 0.69\n",
                                  "point search 40 4.4E+06 5E-05 0.69\n", "point search 16 -4.4E+06 5E-05 0.69\n"])
def test_garbled_points_fail(tmp_path, line):
    log = tmp_path / "search.log"
    log.write_text("point search 8 3.9E+06 5E-05 0.60\n" + line)
    with pytest.raises(plot.PlotError):
        plot.read_points(log)


def test_drift_plot_writes_a_small_png(tmp_path):
    target = tmp_path / "drift.png"
    assert plot.main(["drift", str(make_drift(tmp_path / "run")), str(target)]) == 0
    assert target.read_bytes()[:4] == b"\x89PNG" and target.stat().st_size < 100_000


def test_garbled_or_missing_drift_log_writes_nothing(tmp_path):
    run = make_drift(tmp_path / "run")
    target = tmp_path / "drift.png"
    (run / DRIFT / "temp_125.log").write_text("point temp_125 15 garbled 2E-05 1.15\n")
    assert plot.main(["drift", str(run), str(target)]) == 1
    (run / DRIFT / "temp_125.log").unlink()
    assert plot.main(["drift", str(run), str(target)]) == 1
    assert not target.exists()


def test_temperature_points_at_two_codes_fail(tmp_path):
    run = make_drift(tmp_path / "run")
    (run / DRIFT / "temp_n40.log").write_text("point temp_n40 16 3.96E+06 2E-06 0.67\n")
    with pytest.raises(plot.PlotError, match="not at one code"):
        plot.drift_plot(run, tmp_path / "drift.png")


def test_spacing_samples_known_answer(tmp_path):
    spacings = [44.0, 45.0, 46.0]
    for sample, value in enumerate(spacings, 1):
        folder = tmp_path / "phases" / f"tt_027C_1v80_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"rotation_ok = 1\nspacing_deg = 45.1\nspacing01_deg = {value}\n")
    values = plot.spacing_samples(tmp_path, "tt_027C_1v80", 3)
    assert np.array_equal(values, spacings)
    assert values.std(ddof=1) == pytest.approx(1.0)

    # A fourth sample that never ran fails
    with pytest.raises(plot.PlotError, match="sample_4"):
        plot.spacing_samples(tmp_path, "tt_027C_1v80", 4)


def test_model_table_needs_every_code(tmp_path):
    (tmp_path / "tt_027C_1v80.txt").write_text("# model\n" + "".join(f"{code} {3e6 + code * 5e4:e}\n" for code in range(31)))
    with pytest.raises(plot.PlotError, match="31 codes"):
        plot.read_model(plot.table_path(tmp_path, "tt_027C_1v80"))
