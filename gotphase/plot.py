"""Plots of the phases and of a sign-off run"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gotphase import fll, phases

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gotphase.limits.toml"

POINT = re.compile(r"^point (\w+) (\S+) (\S+) (\S+) (\S+)\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

COLOURS = ["tab:blue", "tab:orange", "tab:red", "tab:green", "tab:purple", "tab:brown"]


class PlotError(Exception):
    """An input that can't give a trustworthy plot."""


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def spec_row(config, name):
    for row in config.get("spec", []):
        if row["name"] == name:
            return row
    raise PlotError(f"{LIMITS.name} has no row {name}")


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


def point_folder(corner, at):
    """The run folder of one point, named as signoff names it."""
    text = " ".join([corner, *(f"{key}={value}" for key, value in at.items())])
    return re.sub(r"[^\w.+-]", "_", text)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None


def read_points(path):
    """Every 'point LABEL CODE F_HZ DRIFT VBL' line of a log, as (label, code, f in Hz)."""
    found = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise PlotError(f"{path}:{number}: not 'point LABEL CODE F_HZ DRIFT VBL': {line.strip()[:80]!r}")
        try:
            code, frequency = float(match[2]), float(match[3])
            float(match[4]), float(match[5])
        except ValueError:
            raise PlotError(f"{path}:{number}: a field is not a number: {line.strip()[:80]!r}") from None
        if code != round(code) or not 0 <= code < fll.CODES:
            raise PlotError(f"{path}:{number}: code {match[2]} is not a trim code")
        if not math.isfinite(frequency) or frequency < 0:
            raise PlotError(f"{path}:{number}: frequency {match[3]} is not 0 or positive")
        found.append((match[1], int(code), frequency))
    if not found:
        raise PlotError(f"{path}: no point lines")
    return found


def read_figures(path):
    """Every 'name = value' line of a post or command log, as lists of values by name."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match[1]} is not finite")
        figures.setdefault(match[1], []).append(value)
    return figures


def one_figure(path, name):
    values = read_figures(path).get(name, [])
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} values of {name}, not one")
    return values[0]


def table_path(tables, corner):
    """A model table as the model bench writes it (CORNER/table.txt) or as rtl/tables holds it (CORNER.txt)."""
    for path in (Path(tables) / corner / "table.txt", Path(tables) / f"{corner}.txt"):
        if path.is_file():
            return path
    raise PlotError(f"no model table of {corner} in {tables}")


def model_tables(run, tables=None):
    """The folder of the model's tables: the one given, else the run's model bench, else rtl/tables."""
    if tables:
        return Path(tables)
    if (Path(run) / "model").is_dir():
        return Path(run) / "model"
    return ROOT / "rtl" / "tables"


def read_model(path):
    try:
        return np.array(fll.read_table(path))
    except fll.BenchError as error:
        raise PlotError(str(error)) from None


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"plot: wrote {target}", file=sys.stderr)


def trim_plot(run, target, tables=None):
    """Frequency against trim code at each corner, model curves and transistor search points."""
    config = limits()
    corners = corner_names(config)
    folder = model_tables(run, tables)

    # Read every input before drawing
    curves, searches = {}, {}
    for corner in corners:
        print(f"plot: reading {corner}", file=sys.stderr)
        curves[corner] = read_model(table_path(folder, corner))
        searches[corner] = sorted({(code, frequency) for _, code, frequency in
                                   read_points(Path(run) / "trim" / corner / "search.log")})
    row = spec_row(config, "freq_trimmed")

    # Draw the curves, then the measured points over them
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.axhspan(row["min"], row["max"], color="0.9", label=f"{row['min']:g} to {row['max']:g} MHz")
    codes = np.arange(fll.CODES)
    for colour, corner in zip(COLOURS, corners):
        axis.plot(codes, curves[corner] / 1e6, color=colour, linewidth=1, label=f"{corner} model")
        measured = np.array(searches[corner])
        axis.plot(measured[:, 0], measured[:, 1] / 1e6, "o", color=colour, markersize=4,
                  markerfacecolor="none", label=f"{corner} transistors")
    axis.set_xlim(0, fll.CODES - 1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("output frequency (MHz)")
    axis.set_title("Frequency against trim code")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    save(figure, target)


def drift_plot(run, target):
    """Frequency against temperature at the code chosen at 27 C, one line for each process corner."""
    config = limits()
    row = spec_row(config, "temp_drift")
    reference = {"temp": row["at"]["temp"], "vdd": row["at"]["vdd"]}

    # Read the trimmed point and the two temperature ends of each process corner
    lines = {}
    for corner in row["corners"]:
        folder = Path(run) / "drift" / point_folder(corner, reference)
        print(f"plot: reading {folder.name}", file=sys.stderr)
        found = {}
        for log in ("supply", "temp_n40", "temp_125"):
            for label, code, frequency in read_points(folder / f"{log}.log"):
                found.setdefault(label, (code, frequency))

        # Take the reference from the search's own point at the best code
        best = re.search(r"(?m)^best (\S+)\s*$", (folder / "supply.log").read_text())
        if best:
            code = int(round(float(best[1])))
            searched = [frequency for label, point, frequency in read_points(folder / "supply.log") if label == "search" and point == code]
            if searched:
                found.setdefault("reference", (code, searched[-1]))
        missing = [label for label in ("reference", "temp_n40", "temp_125") if label not in found]
        if missing:
            raise PlotError(f"{folder}: no point {missing[0]}")
        codes = {found[label][0] for label in ("reference", "temp_n40", "temp_125")}
        if len(codes) != 1:
            raise PlotError(f"{folder}: the temperature points ran at codes {sorted(codes)}, not at one code")
        values = [found["temp_n40"][1], found["reference"][1], found["temp_125"][1]]
        if min(values) <= 0:
            raise PlotError(f"{folder}: a temperature point gave no frequency")
        change = 100 * (max(values) - min(values)) / found["reference"][1]
        lines[corner] = (codes.pop(), values, change)

    # Draw one line for each process
    temperatures = [-40, reference["temp"], 125]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for colour, (corner, (code, values, change)) in zip(COLOURS, lines.items()):
        process = corner.split("_")[0]
        axis.plot(temperatures, np.array(values) / 1e6, "o-", color=colour, markersize=4,
                  label=f"{process}, code {code}, {change:.2f}%")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("output frequency (MHz)")
    axis.set_title(f"Frequency at the code chosen at {reference['temp']} C, {reference['vdd']} V (limit {row['max']:g}%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


def spacing_samples(run, corner, count):
    """spacing01_deg of each mismatch sample, in sample order."""
    values = []
    for sample in range(1, count + 1):
        values.append(one_figure(Path(run) / "phases" / f"{corner}_sample_{sample}" / "post.log", "spacing01_deg"))
    return np.array(values)


def sigma_plot(run, target):
    """Histogram of the PH0 to PH1 spacing over the mismatch samples, with its sigma and the limits."""
    config = limits()
    row, stretch = spec_row(config, "spacing_sigma"), spec_row(config, "spacing_sigma_stretch")
    band = spec_row(config, "spacing")
    corner = corner_names(config)[0]
    print(f"plot: reading {row['samples']} samples at {corner}", file=sys.stderr)
    values = spacing_samples(run, corner, row["samples"])
    mean, sigma = float(values.mean()), float(values.std(ddof=1))

    # Draw the samples and normal curves of the measured, limit and stretch sigmas
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    width = 0.25
    bins = np.arange(math.floor((values.min() - mean) / width) * width + mean - width / 2,
                     values.max() + width, width)
    axis.hist(values, bins=bins, color="0.75", edgecolor="0.4", label=f"{len(values)} samples")
    spread = np.linspace(band["min"], band["max"], 300)
    for deviation, style, words in ((sigma, "-", f"sigma {sigma:.3f} deg"),
                                    (row["max"], "--", f"limit {row['max']:g} deg"),
                                    (stretch["max"], ":", f"stretch {stretch['max']:g} deg")):
        density = np.exp(-0.5 * ((spread - mean) / deviation) ** 2) / (deviation * math.sqrt(2 * math.pi))
        axis.plot(spread, density * len(values) * width, style, color="black", linewidth=1, label=words)
    axis.set_xlim(band["min"], band["max"])
    axis.set_xlabel("PH0 to PH1 spacing (deg)")
    axis.set_ylabel("samples")
    axis.set_title(f"Spacing mismatch, {corner}, code 16")
    axis.legend(fontsize=8)
    save(figure, target)


def phases_plot(source, target):
    """The last two output periods of a phases run."""
    table = phases.read_table(source)
    time = table["time"]
    edges = phases.rising_crossings(time, phases.phase_column(table, 0), float(np.median(table["vdd"])) / 2)
    if len(edges) < 3:
        raise PlotError(f"{source} has fewer than two PH0 periods")
    window = (time >= edges[-3]) & (time <= edges[-1])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index in range(phases.PHASES):
        axis.plot((time[window] - edges[-3]) * 1e9, phases.phase_column(table, index)[window] + 2.2 * (7 - index),
                  linewidth=1)
    axis.set_yticks([2.2 * (7 - index) + 0.9 for index in range(phases.PHASES)], [f"PH{index}" for index in range(phases.PHASES)])
    axis.set_xlabel("time (ns)")
    axis.set_title("gotphase outputs, typical, code 16")
    save(figure, target)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.plot")
    kinds = parser.add_subparsers(dest="kind", required=True)
    one = kinds.add_parser("phases", help="the eight phases from a phases.txt waveform file")
    one.add_argument("source")
    one.add_argument("target")
    one = kinds.add_parser("trim", help="frequency against trim code from a sign-off run folder")
    one.add_argument("run")
    one.add_argument("target")
    one.add_argument("--tables", help="folder of the model's tables (default: the run's model bench, else rtl/tables)")
    for name, words in (("drift", "frequency against temperature"), ("sigma", "spacing mismatch histogram")):
        one = kinds.add_parser(name, help=f"{words} from a sign-off run folder")
        one.add_argument("run")
        one.add_argument("target")
    return parser.parse_args(argv)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)

    # Keep the plain form SOURCE TARGET for the phases plot
    if len(argv) == 2 and argv[0] not in ("phases", "trim", "drift", "sigma"):
        argv = ["phases", *argv]
    args = arguments(argv)

    try:
        if args.kind == "phases":
            phases_plot(args.source, args.target)
        elif args.kind == "trim":
            trim_plot(args.run, args.target, args.tables)
        elif args.kind == "drift":
            drift_plot(args.run, args.target)
        else:
            sigma_plot(args.run, args.target)
    except (PlotError, phases.MeasurementError, KeyError, OSError) as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
