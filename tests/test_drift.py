"""Tests of the drift bench's arithmetic and guards"""

import pytest

from gotphase import drift, oscillator


def test_change_is_span_over_reference_in_both_orders():
    assert drift.change_pct([4.0, 3.9, 4.1], 4.0) == pytest.approx(5.0)
    assert drift.change_pct([4.0, 4.1, 3.9], 4.0) == pytest.approx(5.0)
    assert drift.change_pct([4.0, 4.2, 4.1], 4.0) == pytest.approx(5.0)


def test_point_that_repeats_the_reference_fails():
    with pytest.raises(oscillator.RunError, match="temp_n40"):
        drift.check_moved(4.01207, {"supply_1v62": 4.0125, "temp_n40": 4.01207})
    drift.check_moved(4.01207, {"supply_1v62": 4.0125, "temp_n40": 4.392})


def test_temperature_header_changes_one_line():
    text = ".lib x\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert ".temp -40\n" in drift.temperature_header(text, -40)
    assert ".temp 27" not in drift.temperature_header(text, -40)
    with pytest.raises(oscillator.RunError, match="2 .temp lines"):
        drift.temperature_header(text + ".temp 30\n", 125)


def test_points_refuse_an_unsettled_bias():
    log = "point search 16 4.03E+06 0.0211 1.11\n"
    with pytest.raises(oscillator.RunError, match="had not settled"):
        oscillator.points(log)


def test_points_refuse_a_stopped_ring():
    with pytest.raises(oscillator.RunError, match="no frequency"):
        oscillator.points("point search 16 0 0.0001 1.11\n")


def test_points_read_frequency_in_mhz():
    assert oscillator.points("point below 19 3.97329E+06 7.5E-05 1.16384\n") == [("below", 19, pytest.approx(3.97329))]
