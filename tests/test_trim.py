"""Tests of the trim search, run by ngspice on a behavioural ring"""

import math

import pytest

from gotphase import oscillator

# Output frequency against code, as ngspice and Python write it
SLOW = ("3.6e6*sqrt((44+code)/60)", lambda code: 3.6e6 * math.sqrt((44 + code) / 60))
FAST = ("4.4e6*((44+code)/60)", lambda code: 4.4e6 * (44 + code) / 60)
LOWER_NEARER = ("4e6+(code-20.3)*5e4", lambda code: 4e6 + (code - 20.3) * 5e4)
UPPER_NEARER = ("4e6+(code-20.7)*5e4", lambda code: 4e6 + (code - 20.7) * 5e4)


def behavioural_deck(curve, amplitude="1", offset="0", vbl="dc 1.1"):
    """A sine whose frequency is twice the output's at each code, so the ring's crossings follow the curve."""
    # Wrap every braced expression, because ngspice pastes its value into a B source without parentheses
    return f"""* behavioural ring for the trim search
.param code={oscillator.FIRST_CODE}
bring o0p 0 v=({{{amplitude}}})*sin(12.566370614*({{{curve}}})*time)+({{{offset}}})
vring o0n 0 0
vvbl vbl 0 {vbl}
.control
set num_threads=1
save v(o0p) v(o0n) v(vbl)
{oscillator.search_control()}
.endc
.end
"""


def search(tmp_path, curve, **sources):
    log = oscillator.run_ngspice(behavioural_deck(curve, **sources), tmp_path, "search")
    found = oscillator.points(log)
    print(f"searched codes {[point[1] for point in found]}")
    return found, oscillator.search_result(found, log)


def nearest(frequency):
    return min(range(oscillator.LAST_CODE + 1), key=lambda code: abs(frequency(code) - oscillator.TARGET_MHZ * 1e6))


@pytest.mark.parametrize("curve", [SLOW, FAST, LOWER_NEARER, UPPER_NEARER], ids=["slow", "fast", "lower", "upper"])
def test_search_keeps_the_nearest_code(tmp_path, curve):
    text, frequency = curve
    found, (code, fout) = search(tmp_path, text)
    assert code == nearest(frequency)
    assert fout == pytest.approx(frequency(code) / 1e6, rel=1e-4)
    assert len(found) <= 5


def test_nearer_code_wins_in_both_orders(tmp_path):
    assert search(tmp_path, LOWER_NEARER[0])[1][0] == 20
    assert search(tmp_path, UPPER_NEARER[0])[1][0] == 21


def test_search_keeps_the_range_ends(tmp_path):
    assert search(tmp_path, "3e6+code*1e4")[1][0] == oscillator.LAST_CODE
    assert search(tmp_path, "5e6+code*1e4")[1][0] == 0


def test_flat_curve_runs_out_of_points(tmp_path):
    with pytest.raises(oscillator.RunError, match="did not bracket"):
        search(tmp_path, "3.9e6+1e3*(code-16)+1e5*max(0,code-27)")


def test_stopped_ring_fails(tmp_path):
    with pytest.raises(oscillator.RunError, match="measure +tfirst"):
        search(tmp_path, FAST[0], amplitude="0", offset="0.5")


def test_unsettled_bias_fails(tmp_path):
    with pytest.raises(oscillator.RunError, match="had not settled"):
        search(tmp_path, FAST[0], vbl="pwl(0 1.0 3u 1.1)")


def test_garbled_best_line_fails():
    with pytest.raises(oscillator.RunError, match="no best code"):
        oscillator.best_code("point search 16 3.9E+06 1E-05 1.1\nbest\n")


def test_best_code_must_have_been_measured():
    log = "point search 16 3.9E+06 1E-05 1.1\nbest 17\n"
    with pytest.raises(oscillator.RunError, match="never measured"):
        oscillator.search_result(oscillator.points(log), log)


def test_result_is_the_best_point_as_measured():
    log = "point search 16 3.67E+06 1E-05 1.1\npoint search 23 4.0434E+06 1E-05 1.2\npoint search 22 3.9879E+06 1E-05 1.2\nbest 22\n"
    assert oscillator.search_result(oscillator.points(log), log) == (22, pytest.approx(3.9879))


def test_search_out_of_points_fails():
    with pytest.raises(oscillator.RunError, match="did not bracket 4.0 MHz in 8 points"):
        oscillator.best_code("point search 16 3.9E+06 1E-05 1.1\nstopped 8\n")
