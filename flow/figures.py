"""Route and slack figures of the gp_fll flow."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
UNCONSTRAINED_NS = 1e6
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from error


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: no number for {name}")
    return value


def route_violations(logs, reports):
    route_json = logs / "5_2_route.json"
    metrics = read_json(route_json)
    drc = metric(metrics, "detailedroute__route__drc_errors", route_json)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", route_json)
    if drc != int(drc) or drc < 0 or antenna != int(antenna) or antenna < 0:
        raise FlowError(f"{route_json}: counts are not whole numbers")

    # Check the router's own list against its count
    drc_report = reports / "5_route_drc.rpt"
    try:
        listed = sum(line.startswith("violation type") for line in drc_report.read_text().splitlines())
    except OSError as error:
        raise FlowError(f"{drc_report}: {error}") from error
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations against a count of {drc}")
    return int(drc) + int(antenna)


def corner_slacks(reports):
    path = reports / "6_corner_slack.rpt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error

    slacks = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path}: cannot read {line!r}")
        corner, path_delay, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise FlowError(f"{path}: cannot read {line!r}") from error
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}: {corner} {path_delay} has no constrained path")
        if (corner, path_delay) in slacks:
            raise FlowError(f"{path}: {corner} {path_delay} given twice")
        slacks[corner, path_delay] = value

    wanted = {(corner, path_delay) for corner in CORNERS for path_delay in ("max", "min")}
    if set(slacks) != wanted:
        raise FlowError(f"{path}: expected {sorted(wanted)}, found {sorted(slacks)}")
    return slacks


def check_final_metrics(logs, slacks):
    report_json = logs / "6_report.json"
    metrics = read_json(report_json)
    for path_delay, check in (("max", "setup"), ("min", "hold")):
        worst = metric(metrics, f"finish__timing__{check}__ws", report_json)
        corner_worst = min(slacks[corner, path_delay] for corner in CORNERS)
        if abs(worst - corner_worst) > AGREEMENT_NS:
            raise FlowError(f"{report_json}: {check} slack {worst} against {corner_worst} by corner")


def check_derate(results):
    path = results / "6_1_fill.sdc"
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not math.isclose(float(found[0]), factor):
            raise FlowError(f"{path}: no {edge} derate of {factor}")


def check_constraints(reports):
    path = reports / "6_check_setup.rpt"
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error
    if text:
        raise FlowError(f"{path}: the constraints leave paths untimed: {text.splitlines()[0]}")


def figures(work):
    tail = Path("sky130hd") / "gp_fll" / "base"
    logs, reports, results = (Path(work) / part / tail for part in ("logs", "reports", "results"))
    check_derate(results)
    check_constraints(reports)
    violations = route_violations(logs, reports)
    slacks = corner_slacks(reports)
    check_final_metrics(logs, slacks)
    return {
        "route_violations": violations,
        "slack_slow_ns": min(slacks["slow", "max"], slacks["slow", "min"]),
        "slack_fast_ns": min(slacks["fast", "max"], slacks["fast", "min"]),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
