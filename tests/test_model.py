"""Tests of the model's arithmetic and of its readers"""

import pytest

from gotphase import model


def ring_point(index, current, itail, period, **values):
    """A ring run with crossings spaced as a ring of the given period makes them."""
    start = 2.4e-6
    point = {"index": index, "current": current, "icopy": current, "iring": itail, "t0a": start,
             "t0b": start + 4 * period, "t0f": start + period / 2, "t1a": start + period / 8, "t2a": start + period / 4,
             "tck0": start + 10e-9, "tck90": start + 10e-9 + period / 4, "tck180": start + 10e-9 + period / 2,
             "slope": 3e7, "slope0": 2.5e7, "ckslope": 3e8, "vcross": 0.38, "vcross0": 0.36, "vbl": 0.8,
             "vw": 1.1, "vref": 0.76, "vrdy": 1.8}
    point.update(values)
    return point


def law_points(offset=2e-9, charge=1e-13, square=0.0):
    """Three ring runs whose stage delay follows td = t0 + Q / I + R / I^2 exactly."""
    law = (offset, charge, square)
    return [ring_point(index, current, current, 2 * model.STAGES * model.delay(law, current))
            for index, current in enumerate((5.1e-6, 6.3e-6, 7.5e-6))]


def test_delay_law_recovers_its_three_terms():
    law = model.delay_law(law_points(1.5e-9, 1.2e-13, -4e-20))
    assert law == pytest.approx((1.5e-9, 1.2e-13, -4e-20), rel=1e-6)


def test_delay_law_is_the_same_in_any_order():
    points = law_points(2e-9, 1e-13, 3e-20)
    assert model.delay_law(points) == pytest.approx(model.delay_law(points[::-1]))


def test_frequency_is_one_over_sixteen_stage_delays():
    points = law_points(0.0, 1e-13)
    curve = model.frequencies([5e-6], points, (0.0, 1e-13, 0.0))
    # td = 20 ns, so the ring runs at 6.25 MHz and the output at half of it
    assert curve[0] == pytest.approx(3.125e6)


def test_frequency_rises_with_tail_current():
    points = law_points()
    curve = model.frequencies([4.4e-6, 6e-6, 7.5e-6], points, model.delay_law(points))
    assert curve[0] < curve[1] < curve[2]


def test_interpolation_between_the_nearest_runs():
    points = law_points()
    assert model.interpolate(points, "vbl", 5e-6) == pytest.approx(0.8)
    points[1]["vbl"] = 1.0
    assert model.interpolate(points, "vbl", 5.7e-6) == pytest.approx(0.9)
    assert model.interpolate(points[::-1], "vbl", 6.9e-6) == pytest.approx(0.9)
    assert model.interpolate(points, "vbl", 8.1e-6) == pytest.approx(0.7)


def test_best_code_and_step():
    curve = [3.9e6, 3.95e6, 3.99e6, 4.02e6, 4.1e6]
    assert model.best_code(curve) == 2
    assert model.largest_step_pct(curve) == pytest.approx(100 * 0.08 / 4.02)
    assert model.largest_step_pct(curve[::-1]) == pytest.approx(100 * 0.08 / 4.02, rel=0.03)


def test_spacing_errors_have_their_sign():
    period = 125e-9
    late = ring_point(0, 5e-6, 5e-6, period, tck90=2.4e-6 + 10e-9 + period / 4 + 1e-9)
    errors = model.spacing_errors_deg(late)
    # 1 ns late on CK90 widens the first spacing by 1.44 degree and narrows the second
    assert errors[0] == pytest.approx(1.44)
    assert errors[1] == pytest.approx(-1.44)


def test_duty_cycle():
    period = 125e-9
    assert model.duty_pct(ring_point(0, 5e-6, 5e-6, period)) == pytest.approx(50)
    assert model.duty_pct(ring_point(0, 5e-6, 5e-6, period, t0f=2.4e-6 + 0.6 * period)) == pytest.approx(60)


def test_jitter_sums_sixteen_stage_crossings_and_two_converter_crossings():
    noise = {"stagenoise": 3e-4, "convnoise": 1e-4}
    period, stage, converter = model.jitter(noise, 3e7, 2e7)
    assert stage == pytest.approx(10e-12)
    assert converter == pytest.approx(5e-12)
    assert period == pytest.approx((16 * 100 + 2 * 25) ** 0.5 * 1e-12)


def test_read_bias(tmp_path):
    path = tmp_path / "itail.txt"
    path.write_text(" v-sweep itail_ua\n" + "".join(f" {code}.0 {4.4 + 0.1 * code}\n" for code in range(32)))
    itail = model.read_bias(path)
    assert itail[16] == pytest.approx(6.0e-6)


def test_read_bias_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(model.ModelError, match="can't read"):
        model.read_bias(tmp_path / "none.txt")
    path = tmp_path / "itail.txt"
    path.write_text(" v-sweep itail_ua\n" + "".join(f" {code}.0 {4.4 + 0.1 * code}\n" for code in range(31)))
    with pytest.raises(model.ModelError, match="32 codes"):
        model.read_bias(path)
    path.write_text(" v-sweep itail_ua\n" + "".join(f" {code}.0 x{code}\n" for code in range(32)))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_bias(path)


def ring_line(point):
    return "ring " + " ".join(f"{point[name]:.6e}" for name in model.RING_FIELDS)


def test_read_ring():
    points = law_points()
    log = "\n".join(ring_line(point) for point in points) + "\n"
    read = model.read_ring(log, 3)
    assert read[2]["iring"] == pytest.approx(7.5e-6)


def test_read_ring_refuses_a_missed_crossing_or_a_garbled_line():
    point = law_points()[0]
    missed = dict(point, tck90=-1)
    with pytest.raises(model.ModelError, match="missing or out of order"):
        model.read_ring(ring_line(missed) + "\n", 1)
    with pytest.raises(model.ModelError, match="garbled"):
        model.read_ring(ring_line(point)[:-20] + "\n", 1)
    with pytest.raises(model.ModelError, match="gave 1 points, not 2"):
        model.read_ring(ring_line(point) + "\n", 2)


def test_read_noise_refuses_a_missing_value():
    log = "stagenoise 3.8e-4\ntrip -1.2e-4\ntripck 0.9\nconvnoise 1e-4\n"
    assert model.read_noise(log)["convnoise"] == pytest.approx(1e-4)
    with pytest.raises(model.ModelError, match="no convnoise"):
        model.read_noise(log.replace("convnoise 1e-4\n", ""))
    with pytest.raises(model.ModelError, match="no converter trip"):
        model.read_noise(log.replace("trip -1.2e-4", "trip -1"))


def test_stage_is_taken_from_the_ring_schematic():
    text = model.stage_subcircuit()
    assert text.startswith(".subckt model_stage VDD VSS VBT VBL VW O0P O0N O1P O1N")
    assert "xtail1 cs1 VBT VDD VDD" in text
    assert "xinp2" not in text


def test_node_capacitance_sums_the_extracted_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gp_ring VDD VSS O1P O1N\nC1 O1P VSS 6.6e-14\nCw2 O0N O1P 3.0f\nC3 O1N VSS 1e-14\n.ends\n")
    assert model.node_capacitance(netlist) == pytest.approx(6.9e-14)
    netlist.write_text(".subckt gp_ring VDD VSS O1P O1N\nx1 O1P O1N VSS VSS nfet\n.ends\n")
    assert model.node_capacitance(netlist) is None
    netlist.write_text(".subckt gp_bias VDD VSS\n.ends\n")
    with pytest.raises(model.ModelError, match="no gp_ring"):
        model.node_capacitance(netlist)


def test_table_has_every_code(tmp_path):
    path = tmp_path / "tt.txt"
    model.write_table(path, "tt_027C_1v80", [3.1e6 + 0.05e6 * code for code in range(32)])
    lines = path.read_text().split("\n")
    assert lines[0].startswith("#") and lines[1].startswith("#")
    assert lines[2] == "0 3.100000e+06"
    assert len([line for line in lines if line and not line.startswith("#")]) == 32


def test_tables_are_copied_with_their_corner_and_a_garbled_one_fails(tmp_path):
    runs = tmp_path / "runs"
    (runs / "ss_n40C_1v62").mkdir(parents=True)
    model.write_table(runs / "ss_n40C_1v62" / "table.txt", "ss_n40C_1v62", [3e6 + 5e4 * code for code in range(32)])
    assert model.copy_tables(runs, tmp_path / "out") == 0
    text = (tmp_path / "out" / "ss_n40C_1v62.txt").read_text()
    assert "at ss_n40C_1v62" in text and "\n31 4.550000e+06\n" in text
    (runs / "ss_n40C_1v62" / "table.txt").write_text("0 3e6\n1 x\n")
    assert model.copy_tables(runs, tmp_path / "out") == 1
    assert model.copy_tables(tmp_path / "none", tmp_path / "out") == 1
