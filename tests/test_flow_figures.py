"""Tests of the flow's figure reader"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

SLACKS = {("slow", "max"): 99.2839, ("slow", "min"): 0.1546, ("fast", "max"): 99.7363, ("fast", "min"): 0.1126}
SDC = "create_clock -name ck -period 125.0000 [get_ports {CK}]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def make_work(folder, slacks=SLACKS, drc=0, listed=None, antenna=0, sdc=SDC, slack_text=None, check_setup=""):
    tail = Path("sky130hd") / "gp_fll" / "base"
    logs, reports, results = (folder / part / tail for part in ("logs", "reports", "results"))
    for path in (logs, reports, results):
        path.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}))
    (reports / "5_route_drc.rpt").write_text(VIOLATION * (drc if listed is None else listed))
    if slack_text is None:
        slack_text = "".join(f"{corner} {delay} {value:.4f}\n" for (corner, delay), value in slacks.items())
    (reports / "6_corner_slack.rpt").write_text(slack_text)
    worst = {delay: min(value for (_, kind), value in slacks.items() if kind == delay) for delay in ("max", "min")}
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": worst["max"], "finish__timing__hold__ws": worst["min"]}))
    (results / "6_1_fill.sdc").write_text(sdc)
    (reports / "6_check_setup.rpt").write_text(check_setup)
    return folder


def test_worst_of_setup_and_hold(tmp_path):
    values = figures.figures(make_work(tmp_path))
    assert values == {"route_violations": 0, "slack_slow_ns": 0.1546, "slack_fast_ns": 0.1126}


@pytest.mark.parametrize("setup, hold", [(-0.3, 0.2), (0.2, -0.3)])
def test_either_check_can_be_worst(tmp_path, setup, hold):
    slacks = SLACKS | {("slow", "max"): setup, ("slow", "min"): hold}
    assert figures.figures(make_work(tmp_path, slacks))["slack_slow_ns"] == -0.3


def test_corners_kept_apart(tmp_path):
    slacks = SLACKS | {("fast", "min"): -0.05}
    values = figures.figures(make_work(tmp_path, slacks))
    assert values["slack_fast_ns"] == -0.05
    assert values["slack_slow_ns"] == 0.1546


def test_violations_counted(tmp_path):
    assert figures.figures(make_work(tmp_path, drc=3, antenna=2))["route_violations"] == 5


@pytest.mark.parametrize("change", [
    {"listed": 2, "drc": 3},
    {"slack_text": "slow max 1.0\nslow min 0.1\nfast max 1.0\n"},
    {"slack_text": "slow max 1.0\nslow min garbled\nfast max 1.0\nfast min 0.1\n"},
    {"slack_text": "slow max 1.0\nslow min 1e+30\nfast max 1.0\nfast min 0.1\n"},
    {"slack_text": "slow max 1.0\nslow min 0.1\nfast max 1.0\nfast min 0.1\nfast min 0.1\n"},
    {"slack_text": ""},
    {"sdc": SDC.replace("-late 1.0500", "-late 1.0000")},
    {"sdc": SDC.replace("set_timing_derate -early 0.9500\n", "")},
    {"check_setup": "Warning: There are 1 unconstrained endpoints.\n  LOCKED\n"},
])
def test_bad_reports_fail(tmp_path, change):
    with pytest.raises(figures.FlowError):
        figures.figures(make_work(tmp_path, **change))


def test_missing_report_fails(tmp_path, capsys):
    work = make_work(tmp_path)
    (work / "reports" / "sky130hd" / "gp_fll" / "base" / "6_corner_slack.rpt").unlink()
    assert figures.main(["figures.py", str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_disagreeing_final_report_fails(tmp_path):
    work = make_work(tmp_path)
    (work / "logs" / "sky130hd" / "gp_fll" / "base" / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": 99.2839, "finish__timing__hold__ws": 0.5}))
    with pytest.raises(figures.FlowError):
        figures.figures(work)


def test_missing_work_folder_fails(tmp_path, capsys):
    assert figures.main(["figures.py", str(tmp_path / "none")]) == 1
    assert capsys.readouterr().out == ""
