"""Results table of a sign-off run"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotphase import plot

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gotphase.toml"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# What a command bench runs, where its own folder can't tell
COMMAND_SOURCES = {"fll": "Icarus, around the model", "flow": "OpenROAD, routed"}

EXTRACTED_MARK = ", extracted by Magic"

# Targets of the design plan that are tighter than a limit
PLAN_TARGETS = {"supply_current": (95.0, "the plan's target (gotphase architecture, section Supply current at typical, code 16)")}


class DatasheetError(Exception):
    """A run or configuration that can't give a trustworthy table."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    own: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        return ", ".join(words) or "no limit"

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None],
                   default=0)


@dataclass
class Result:
    row: Row
    values: list
    line: dict = None
    reason: str = ""
    source: str = ""


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None


def read_config(path=CONFIG):
    """Every row of the configuration and of its limits file, in the order signoff judges them, and the corners."""
    own = load_toml(path)
    limits = load_toml(ROOT / own["include"]) if "include" in own else {}
    rows = []
    for entries, is_own in ((limits.get("spec", []), False), (own.get("spec", []), True)):
        for entry in entries:
            rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("about", entry["name"]), entry.get("unit", ""),
                            entry.get("min"), entry.get("max"), entry.get("stretch", False), entry.get("samples", 0),
                            entry.get("statistic", ""), is_own))
    corners = [corner["name"] for corner in limits.get("corner", []) + own.get("corner", [])]
    if not rows or not corners:
        raise DatasheetError(f"{path} and its limits hold no rows or no corners")
    return rows, corners


def read_values(path, rows):
    """values.csv as (value, where, netlist) by row name."""
    names = {row.name for row in rows}
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUES_HEADER:
                raise DatasheetError(f"{path}: line 1 is {header}, not {VALUES_HEADER}")
            for fields in reader:
                number = reader.line_num
                if len(fields) != len(VALUES_HEADER):
                    raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
                name, where, value, _, netlist = fields
                if name not in names:
                    raise DatasheetError(f"{path}:{number}: row {name!r} is in no row of the configuration")
                try:
                    value = float(value)
                except ValueError:
                    raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
                if not math.isfinite(value) or not where:
                    raise DatasheetError(f"{path}:{number}: a value that is not finite, or no corner")
                found.setdefault(name, []).append((value, where, netlist))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def split_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def read_table(path):
    """table.md as one dict a line, keyed by its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    table = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line) if line.startswith("|") and line.endswith("|") else []
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a table line of {len(TABLE_HEADER)} cells")
        table.append(dict(zip(TABLE_HEADER, cells)))
    return table


def match_table(rows, table, path):
    """The table line of each row, by its words and its stretch mark, in order."""
    matched, used = {}, set()
    for line in table:
        stretch = line["Status"].endswith("(stretch)")
        candidates = [row for row in rows if row.about == line["Row"] and row.stretch == stretch and row.name not in used]
        if not candidates:
            raise DatasheetError(f"{path}: row {line['Row']!r} matches no row of the configuration; "
                                 "the run was made from another configuration")
        used.add(candidates[0].name)
        matched[candidates[0].name] = line
    return matched


def read_reasons(run):
    """Each row's text and pending reason from the run's report, where there is one."""
    path = Path(run).parent / "report.json"
    if not path.is_file():
        return {}
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    reasons = {item["name"]: item.get("pending") or item.get("text", "") for item in items}

    # Stretch rows that were not measured appear only among the notes
    for note in notes:
        match = re.match(r"stretch row (\w+), not measured: (.*)$", note)
        if match:
            reasons.setdefault(match[1], match[2])
    return reasons


def base_corner(where, corners):
    match = re.match(r"[\w.+-]+", where)
    if not match or match[0] not in corners:
        raise DatasheetError(f"value at {where!r} names none of the corners {', '.join(corners)}")
    return match[0]


def bench_source(run, row):
    """Model, schematic or extracted core, from the netlist that the row's bench simulated."""
    if row.bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[row.bench]
    folders = sorted((Path(run) / row.bench).glob("*/cells.spice"))
    if not folders:
        raise DatasheetError(f"{Path(run) / row.bench}: no cells.spice, so schematic and extracted can't be told apart")
    extracted = any(EXTRACTED_MARK in path.read_text() for path in folders)
    netlist = "extracted core" if extracted else "schematic"
    if row.bench == "model":
        return f"model against the {netlist}" if row.figure == "model.freq_error_pct" else "model"
    return netlist


def number(value):
    return f"{value:.5g}"


def worst(row, values):
    return min(values, key=lambda pair: row.margin(pair[0]))


def check_against_table(result, path):
    """The run's own table must give the same least, greatest, worst and limit as its values."""
    row, line = result.row, result.line
    if line["Limit"] != row.limit():
        raise DatasheetError(f"{path}: {row.name} has the limit {line['Limit']!r} in the run and {row.limit()!r} "
                             "in the configuration")
    if not result.values:
        if line["Least"] or line["Worst"]:
            raise DatasheetError(f"{path}: {row.name} has figures in table.md and none in values.csv")
        return
    numbers = [value for value, _, _ in result.values]
    value, where, _ = worst(row, result.values)
    expected = {"Least": number(min(numbers)), "Greatest": number(max(numbers)), "Worst": number(value), "Where": where}
    for key, text in expected.items():
        if line[key] != text:
            raise DatasheetError(f"{path}: {row.name} has {key} {line[key]!r} in table.md and {text!r} from values.csv")


def collect(run, rows):
    run = Path(run)
    values = read_values(run / "values.csv", rows)
    table = match_table(rows, read_table(run / "table.md"), run / "table.md")
    reasons = read_reasons(run)
    results = []
    for row in rows:
        result = Result(row, values.get(row.name, []), table.get(row.name))
        if result.line is None:
            if result.values:
                raise DatasheetError(f"{run / 'table.md'}: no line for {row.name}, which values.csv holds")
            result.reason = "the run's table has no such row, because the run predates it"
        else:
            check_against_table(result, run / "table.md")
            if not result.values:
                result.reason = reasons.get(row.name) or "the run gives no reason"
        if result.values or (run / row.bench).is_dir():
            result.source = bench_source(run, row)
        results.append(result)
    return results


def status(result):
    if not result.values:
        text = "not measured"
    else:
        text = "met" if result.row.margin(worst(result.row, result.values)[0]) >= 0 else "missed"
    return text + " (stretch)" * result.row.stretch


def cell(text):
    return str(text).replace("\n", " ").replace("|", r"\|") or " "


def list_table(title, header, lines, widths=None):
    out = [f".. list-table:: {title}", f"   :header-rows: {int(bool(header))}"]
    if widths:
        out.append(f"   :widths: {' '.join(map(str, widths))}")
    out.append("")
    for line in [header, *lines] if header else lines:
        out.append(f"   * - {cell(line[0])}")
        out.extend(f"     - {cell(text)}" for text in line[1:])
    return out + [""]


def row_lines(results, corners):
    lines = []
    for result in results:
        row = result.row
        label = f"{row.about} (``{row.name}``)"
        limit = f"{row.limit()} {row.unit}".strip()
        if not result.values:
            lines.append([label, limit, *["" for _ in corners], "", "", "", result.source or "", f"{status(result)}: {result.reason}"])
            continue
        at_corner = []
        for corner in corners:
            here = [one for one in result.values if base_corner(one[1], corners) == corner]
            at_corner.append(number(worst(row, here)[0]) if here else "")
        numbers = [value for value, _, _ in result.values]
        where = worst(row, result.values)[1] + f" (of {len(numbers)})" * (len(numbers) > 1)
        lines.append([label, limit, *at_corner, number(min(numbers)), number(max(numbers)), where, result.source, status(result)])
    return lines


def sample_lines(run, corner, count, sigma_value):
    """The samples of the sigma rows, checked against the run's sigma."""
    try:
        samples = plot.spacing_samples(run, corner, count)
    except plot.PlotError as error:
        raise DatasheetError(str(error)) from None
    sigma = float(samples.std(ddof=1))
    if not math.isclose(sigma, sigma_value, rel_tol=1e-6):
        raise DatasheetError(f"the {count} samples give a sigma of {sigma:.6g} deg and values.csv {sigma_value:.6g} deg")
    columns = 10
    lines = []
    for start in range(0, count, columns):
        chunk = [f"{value:.3f}" for value in samples[start:start + columns]]
        lines.append([f"{start + 1} to {start + len(chunk)}", *chunk, *["" for _ in range(columns - len(chunk))]])
    return samples, lines


def unmet_lines(results):
    """Rows missed or not measured, and plan targets that a met row still misses, each with its figure."""
    lines = []
    for result in results:
        row = result.row
        limit = f"{row.limit()} {row.unit}".strip()
        if not result.values:
            lines.append([f"``{row.name}``", limit, "", "", f"{status(result)}: {result.reason}"])
            continue
        value, where, _ = worst(row, result.values)
        if row.margin(value) < 0:
            lines.append([f"``{row.name}``", limit, number(value), where, status(result)])
        if row.name in PLAN_TARGETS and value > PLAN_TARGETS[row.name][0]:
            target, words = PLAN_TARGETS[row.name]
            lines.append([f"``{row.name}``", f"at most {target:g} {row.unit}, {words}", number(value), where,
                          "met, above the target"])
    return lines


def trim_lines(run, corners, tables):
    lines = []
    for corner in corners:
        try:
            curve = plot.read_model(plot.table_path(tables, corner))
            points = sorted({(code, frequency) for _, code, frequency in plot.read_points(Path(run) / "trim" / corner / "search.log")})
            macro = plot.read_figures(Path(run) / "trim" / corner / "command.log")
        except plot.PlotError as error:
            raise DatasheetError(str(error)) from None
        if len(macro.get("code", [])) != 1 or len(macro.get("fout_mhz", [])) != 1:
            raise DatasheetError(f"{Path(run) / 'trim' / corner / 'command.log'}: no single code and fout_mhz")
        searched = ", ".join(f"{code}: {frequency / 1e6:.3f}" for code, frequency in points)
        lines.append([corner, *(f"{curve[code] / 1e6:.3f}" for code in (0, 16, 31)), searched,
                      f"{int(macro['code'][0])}", f"{macro['fout_mhz'][0]:.3f}"])
    return lines


def write(run, name, tables, tables_name, out, config=CONFIG):
    rows, corners = read_config(config)
    results = collect(run, rows)
    command = f'make datasheet RUN={run} RUNNAME="{name}"' + (f' TABLES={tables} TABLESNAME="{tables_name}"' if tables else "")
    tables = plot.model_tables(run, tables)
    if tables_name:
        model_words = tables_name
    elif tables.resolve() == (Path(run) / "model").resolve():
        model_words = "the model bench of the same run"
    elif tables.resolve() == (ROOT / "rtl" / "tables").resolve():
        model_words = "the tables committed in rtl/tables"
    else:
        raise DatasheetError(f"the model tables come from {tables}, outside the run: name them with --tables-name")

    # Header and the run
    text = [
        f".. Generated by python3 -m gotphase.datasheet ({command}) from {run}",
        f".. ({name}). Do not edit by hand: run the command again on a new run.",
        "",
        "Results",
        "-------",
        "",
        f"Every figure below comes from one sign-off run, the {name}, whose run folder was {run}.",
        "The column From says which netlist made it. Extracted core means that gp_ring, gp_replica_bias and "
        "gp_latch_ring were simulated as extracted by Magic (capacitance only) and the other blocks from their "
        "schematics with estimated wire loads. Each corner column gives the worst value at that corner, and "
        "Worst at gives the point and the number of values. A row taken at other conditions (temp=, vdd=) "
        "stands under the corner whose process it shares, and Worst at names those conditions. A stretch row gates "
        "nothing.",
        "",
    ]

    # Specification rows, then the design's own rows
    header = ["Row", "Limit", *corners, "Least", "Greatest", "Worst at", "From", "Status"]
    widths = [24, 10, *[7 for _ in corners], 7, 7, 14, 9, 12]
    for title, own in (("Rows of the specification", False), ("Rows of the design review and of this design", True)):
        chosen = [result for result in results if result.row.own == own]
        text += list_table(title, header, row_lines(chosen, corners), widths)

    # Mismatch samples of the sigma rows
    sigma_rows = [result for result in results if result.row.statistic == "sigma" and result.values]
    if sigma_rows:
        first = sigma_rows[0]
        corner = base_corner(first.values[0][1], corners)
        samples, lines = sample_lines(run, corner, first.row.samples, first.values[0][0])
        names = " and ".join(f"``{result.row.name}``" for result in sigma_rows)
        text += ["Mismatch samples", "~~~~~~~~~~~~~~~~", "",
                 f"The rows {names} take the sample standard deviation of the PH0 to PH1 spacing over "
                 f"{len(samples)} fixed-seed mismatch samples at {corner}, code 16 (phases bench, {first.source}). "
                 f"Their mean is {samples.mean():.3f} deg and their sigma {samples.std(ddof=1):.3f} deg.", ""]
        text += list_table("PH0 to PH1 spacing of each sample (deg)", None, lines)

    # Rows and targets not met
    text += ["Not met", "~~~~~~~", "",
             "These rows were missed or not measured in this run, each with its figure and reason.", ""]
    text += list_table("Rows not met", ["Row", "Limit or target", "Figure", "Where", "Status"], unmet_lines(results),
                       [14, 24, 8, 18, 36])

    # Trim range
    text += ["Trim range", "~~~~~~~~~~", "",
             f"The model columns are read from the model's frequency tables ({model_words}). The search column gives "
             "every code that the transistor trim search ran on gp_oscillator with its converters (trim bench, "
             "extracted core), and the last two columns the code it kept and the whole macro's output at that code.", ""]
    text += list_table("Output frequency against trim code (MHz)",
                       ["Corner", "Model, code 0", "Model, code 16", "Model, code 31", "Transistor search (code: MHz)",
                        "Best code", "Macro at best code"], trim_lines(run, corners, tables), [14, 8, 8, 8, 34, 7, 9])

    # Plots
    text += ["Plots", "~~~~~", ""]
    for image, alt, words in (
        ("phases.png", "The eight phases", "Two output periods of the eight phases at tt_027C_1v80, code 16 (phases bench, extracted core)"),
        ("frequency_code.png", "Frequency against trim code", f"Output frequency against trim code. The lines are the model ({model_words}), and the "
                               "circles the transistor trim search (trim bench, extracted core)"),
        ("frequency_temperature.png", "Frequency against temperature", "Output frequency at -40, 27 and 125 C and 1.8 V, at the code that the drift "
                                      "bench chose at 27 C for each process (drift bench, extracted core)"),
        ("spacing_mismatch.png", "Spacing mismatch histogram", "PH0 to PH1 spacing over the fixed-seed mismatch samples at tt_027C_1v80, code 16, "
                                 "with normal curves of the measured sigma, the limit and the stretch target "
                                 "(phases bench, extracted core)"),
    ):
        text += [f".. figure:: {image}", f"   :alt: {alt}", "",
                 f"   {words}, from the {name}.", ""]

    target = Path(out)
    target.write_text("\n".join(text).rstrip() + "\n")
    print(f"datasheet: wrote {target} from {len(results)} rows, "
          f"{sum(1 for result in results if not result.values)} not measured", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.datasheet")
    parser.add_argument("run", help="the spec folder of a sign-off run")
    parser.add_argument("--name", required=True, help="words that name the run, its commit and command")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.rst"))
    parser.add_argument("--tables", help="folder of the model's tables, where the run has no model bench")
    parser.add_argument("--tables-name", help="words that name the run that made those tables")
    args = parser.parse_args(argv)
    try:
        print(f"datasheet: reading {args.run}", file=sys.stderr)
        write(args.run, args.name, args.tables, args.tables_name, args.out)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
