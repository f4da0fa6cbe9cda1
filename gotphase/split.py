"""Split of the phase spacing into its parts"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from gotphase.phases import (MEASURED_CYCLES, phase_edges, NOMINAL_DEG, PHASES, SPACING_TOLERANCE_DEG, MeasurementError, cycle_report,
                             read_table, rising_crossings)

PARTS = ("ring", "converter", "latch_buffer")

# Clock behind each output, and the ring difference that makes that clock rise
CLOCKS = ("ck0", "ck90", "ck180", "ck270")
CROSSINGS = (("o0p", "o0n"), ("o2p", "o2n"), ("o0n", "o0p"), ("o2n", "o2p"))

# Latch output behind each phase buffer
LATCH_OUTPUTS = ("q0", "q1", "q2", "q3", "qb0", "qb1", "qb2", "qb3")

# A link of the chain must be shorter than this share of the output period,
# so that an edge is never paired with the crossing or clock of another phase
LINK_SHARE = 1 / 8

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


def last_before(edges, moment, longest, what):
    """The last edge at or before moment, which must lie within longest of it."""
    earlier = edges[edges <= moment]
    if len(earlier) == 0 or moment - earlier[-1] > longest:
        raise MeasurementError(f"no {what} edge within {longest * 1e9:.4g} ns before {moment * 1e9:.6g} ns")
    return float(earlier[-1])


def chain(table, index, moment, period, enabled_at):
    """Crossing, clock and latch times behind the rising edge of PH<index> at moment."""
    time = table["time"]
    level = float(np.median(table["vdd"])) / 2
    clock = index % 4
    longest = period * LINK_SHARE

    positive, negative = CROSSINGS[clock]
    difference = table[positive] - table[negative]
    crossings = rising_crossings(time, difference, 0.0)
    clocks = rising_crossings(time, table[CLOCKS[clock]], level)
    latches = rising_crossings(time, table[LATCH_OUTPUTS[index]], level)

    latch = last_before(latches[latches > enabled_at], moment, longest, LATCH_OUTPUTS[index].upper())
    edge = last_before(clocks[clocks > enabled_at], latch, longest, CLOCKS[clock].upper())
    crossing = last_before(crossings[crossings > enabled_at], edge, longest, f"{positive.upper()}-{negative.upper()} crossing")
    return crossing, edge, latch


def split_cycle(table, phases, edges, vdd, cycle, enabled_at):
    """The eight spacings of one PH0 cycle and their parts, in output degrees."""
    ordered, spacing, period, missing = cycle_report(table["time"], phases, edges, vdd, cycle)
    if missing:
        raise MeasurementError(f"PH{missing[0]} has no single rising edge in the PH0 cycle from {edges[cycle] * 1e9:.6g} ns")
    start, end = edges[cycle], edges[cycle + 1]
    moments = [start]
    for index in range(1, PHASES):
        rises = phases[index][1]
        moments.append(float(rises[(rises >= start) & (rises < end)][0]))
    moments.append(end)

    # Time every edge of the cycle back to its crossing
    links = [chain(table, index % PHASES, moment, period, enabled_at) for index, moment in enumerate(moments)]
    crossing = np.array([link[0] for link in links])
    clock = np.array([link[1] for link in links])
    latch = np.array([link[2] for link in links])
    output = np.array(moments)

    scale = 360.0 / period
    parts = {
        "ring": scale * np.diff(crossing),
        "converter": scale * np.diff(clock - crossing),
        "latch_buffer": scale * np.diff(output - clock),
        "latch": scale * np.diff(latch - clock),
        "buffer": scale * np.diff(output - latch),
    }
    total = scale * np.diff(output)
    if not np.allclose(total, spacing, atol=1e-9, rtol=0):
        raise MeasurementError("the spacings from the edge times differ from those of the phase measurement")
    delays = {"converter_delay_ns": 1e9 * (clock[0] - crossing[0]), "latch_delay_ns": 1e9 * (latch[0] - clock[0]),
              "buffer_delay_ns": 1e9 * (output[0] - latch[0])}
    return total, parts, period, delays


def measure(table):
    """Spacing of PH0 to PH1 and of the worst pair, each split into its parts, over the last PH0 cycles."""
    vdd, enabled_at, phases, edges = phase_edges(table)

    # Average each spacing and part over the measured cycles
    cycles = [split_cycle(table, phases, edges, vdd, cycle, enabled_at)
              for cycle in range(len(edges) - 1 - MEASURED_CYCLES, len(edges) - 1)]
    spacing = np.mean([cycle[0] for cycle in cycles], axis=0)
    parts = {name: np.mean([cycle[1][name] for cycle in cycles], axis=0) for name in cycles[0][1]}
    periods = [cycle[2] for cycle in cycles]

    figures = {"spacing01_deg": float(spacing[0])}
    every = np.array([cycle[0] for cycle in cycles])
    figures["spacing_error_deg"] = float(np.max(np.abs(every - NOMINAL_DEG)))
    for name, values in parts.items():
        figures[f"{name}01_deg"] = float(values[0])
    worst = int(np.argmax(np.abs(spacing - NOMINAL_DEG)))
    figures["worst_pair"] = worst
    figures["worst_spacing_deg"] = float(spacing[worst])
    for name in PARTS:
        figures[f"worst_{name}_deg"] = float(parts[name][worst])
    for name in cycles[0][3]:
        figures[name] = float(np.mean([cycle[3][name] for cycle in cycles]))
    figures["fout_mhz"] = float(1e-6 / np.mean(periods))
    return figures


def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=out)


# Summary of a run folder

def read_figures(path):
    """Figures that one run printed, from its log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def sample_folders(folder, bench):
    """Post log of every sample folder of a bench, keyed by corner and then by sample number."""
    found = {}
    for path in sorted(Path(folder).glob(f"spec/{bench}/*_sample_*")):
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            found.setdefault(match.group(1), {})[int(match.group(2))] = path / "post.log"
    return found


def check_count(corner, runs, expected):
    """Number of samples missing against the count asked for, with a line that names them."""
    if expected and len(runs) != expected:
        print(f"  {corner}: {len(runs)} sample folders, not {expected}")
        return abs(expected - len(runs))
    return 0


def summary(folder, expected, each=False):
    """Print the split table of each corner, and return the number of samples without figures."""
    names = ["spacing01_deg"] + [f"{name}01_deg" for name in PARTS]
    corners = sample_folders(folder, "split")
    if not corners:
        print(f"{folder}: no samples of the split bench")
        return 1
    failures = 0
    for corner, runs in corners.items():
        samples, missing = {}, []
        for number, log in sorted(runs.items()):
            figures = read_figures(log) if log.exists() else {}
            if all(name in figures for name in names + ["spacing_error_deg"]):
                samples[number] = figures
            else:
                missing.append(number)
        print(f"{corner}: {len(samples)} samples split, from {folder}")
        if missing:
            print(f"  samples without figures: {', '.join(str(number) for number in missing)}")
        failures += len(missing) + check_count(corner, runs, expected)
        if len(samples) < 2:
            print("  too few samples for a sigma")
            failures += 1
            continue

        # Sigma of the spacing and its parts, and the covariances between the parts
        data = np.array([[figures[name] for name in names] for figures in samples.values()])
        if each:
            print("  sample " + " ".join(f"{name:>18}" for name in names) + "  worst_spacing_deg")
            for number, row in zip(samples, data):
                print(f"  {number:6d} " + " ".join(f"{value:18.4f}" for value in row) + f"  {samples[number]['worst_spacing_deg']:.4f}")
        sigma = data.std(axis=0, ddof=1)
        covariance = np.cov(data[:, 1:], rowvar=False, ddof=1)
        print("  | Figure | Mean (deg) | Sigma (deg) |")
        print("  |---|---|---|")
        for index, name in enumerate(names):
            print(f"  | {name} | {data[:, index].mean():.4f} | {sigma[index]:.4f} |")
        print("  | Covariance (deg2) | ring | converter | latch_buffer |")
        print("  |---|---|---|---|")
        for row, name in enumerate(PARTS):
            print(f"  | {name} | " + " | ".join(f"{covariance[row, column]:.4f}" for column in range(3)) + " |")
        print(f"  sigma rebuilt from the covariances: {np.sqrt(covariance.sum()):.4f} deg")

        # Worst spacing of every cycle of every sample
        errors = np.array([figures["spacing_error_deg"] for figures in samples.values()])
        numbers = list(samples)
        print(f"  worst spacing error {errors.max():.3f} deg (sample {numbers[int(np.argmax(errors))]}),"
              f" {int(np.sum(errors > SPACING_TOLERANCE_DEG))} of {len(errors)} samples outside"
              f" {NOMINAL_DEG - SPACING_TOLERANCE_DEG} to {NOMINAL_DEG + SPACING_TOLERANCE_DEG}")
    return failures


def row_summary(folder, expected):
    """Sigma of PH0 to PH1 and the worst spacing error of each corner of a phases run folder."""
    corners = sample_folders(folder, "phases")
    if not corners:
        print(f"{folder}: no samples of the phases bench")
        return 1
    failures = 0
    for corner, runs in corners.items():
        spacing, worst, numbers, missing = [], [], [], []
        for number, log in sorted(runs.items()):
            lines = log.read_text().splitlines() if log.exists() else []
            values = [(match.group(1), float(match.group(2))) for match in map(FIGURE.match, map(str.strip, lines)) if match]
            pairs = [value for name, value in values if name == "spacing_deg"]
            first = [value for name, value in values if name == "spacing01_deg"]
            if len(pairs) != PHASES or len(first) != 1:
                missing.append(number)
                continue
            spacing.append(first[0])
            worst.append(max(abs(value - NOMINAL_DEG) for value in pairs))
            numbers.append(number)
        print(f"{corner}: {len(spacing)} samples measured, from {folder}")
        if missing:
            print(f"  samples without figures: {', '.join(str(number) for number in missing)}")
        failures += len(missing) + check_count(corner, runs, expected)
        if len(spacing) < 2:
            print("  too few samples for a sigma")
            failures += 1
            continue
        errors = np.array(worst)
        print(f"  sigma of spacing01_deg {np.std(spacing, ddof=1):.4f} deg, mean {np.mean(spacing):.4f} deg")
        print(f"  worst spacing error {errors.max():.3f} deg (sample {numbers[int(np.argmax(errors))]}),"
              f" {int(np.sum(errors > SPACING_TOLERANCE_DEG))} of {len(errors)} samples outside"
              f" {NOMINAL_DEG - SPACING_TOLERANCE_DEG} to {NOMINAL_DEG + SPACING_TOLERANCE_DEG}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.split",
                                     description="Split the phase spacing into ring, converter and latch-and-buffer parts.")
    parser.add_argument("--data", default="split.txt", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--summary", metavar="FOLDER", help="print the split table of each corner of a split run folder")
    parser.add_argument("--rows", metavar="FOLDER", help="print the spacing sigma of each corner of a phases run folder")
    parser.add_argument("--samples", type=int, default=0, help="number of samples each corner must hold")
    parser.add_argument("--each", action="store_true", help="list the split of every sample as well")
    args = parser.parse_args(argv)

    if args.summary or args.rows:
        failures = summary(args.summary, args.samples, args.each) if args.summary else 0
        failures += row_summary(args.rows, args.samples) if args.rows else 0
        if failures:
            print(f"split: {failures} samples without figures", file=sys.stderr)
        return 1 if failures else 0

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
    print(f"splitting {path}", file=sys.stderr)
    try:
        figures = measure(read_table(path))
    except MeasurementError as error:
        print(f"split: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
