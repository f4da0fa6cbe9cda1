"""PH0 period and phase spacing under supply ripple"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gotphase.phases import (NOMINAL_DEG, PHASES, MeasurementError, cycle_report, falling_crossings, phase_column,
                             read_table, rising_crossings, stray_edges, worst)

# Fewest whole PH0 periods and ripple cycles that show the peak deviation
MIN_PERIODS = 6
MIN_RIPPLE_CYCLES = 1.0


def ripple_source(time, ripple):
    """Start, frequency and amplitude of the ripple column, which is exactly zero before its start."""
    moving = np.nonzero(ripple != 0.0)[0]
    if len(moving) == 0:
        raise MeasurementError("the ripple column never leaves zero, so no ripple was applied")
    start = time[max(moving[0] - 1, 0)]
    after = time >= start

    # Time the zero crossings after the start
    zeros = np.sort(np.concatenate([rising_crossings(time[after], ripple[after], 0.0),
                                    falling_crossings(time[after], ripple[after], 0.0)]))
    if len(zeros) < 2:
        raise MeasurementError("the ripple lasts less than one cycle, so its frequency is unknown")
    frequency = (len(zeros) - 1) / (2 * (zeros[-1] - zeros[0]))
    amplitude = (ripple[after].max() - ripple[after].min()) / 2
    return start, frequency, amplitude


def measure(table):
    """Every figure of the supply_ripple bench, from one waveform table."""
    time = table["time"]
    start, frequency, amplitude = ripple_source(time, table["ripple"])
    cycles = (time[-1] - start) * frequency
    if cycles < MIN_RIPPLE_CYCLES:
        raise MeasurementError(f"the run holds {cycles:.2f} ripple cycles, fewer than {MIN_RIPPLE_CYCLES}")

    # Find the phase edges at half the mean supply
    vdd = float(np.median(table["vdd"]))
    level = vdd / 2
    enable = rising_crossings(time, table["en"], level)
    if len(enable) == 0:
        raise MeasurementError("EN never rises through VDD/2")
    phases = []
    for index in range(PHASES):
        trace = phase_column(table, index)
        rises = rising_crossings(time, trace, level)
        falls = falling_crossings(time, trace, level)
        phases.append((trace, rises[rises > enable[0]], falls[falls > enable[0]]))

    # Take every whole PH0 period that starts under ripple
    edges = phases[0][1]
    first = int(np.searchsorted(edges, start))
    periods = np.diff(edges[first:])
    if len(periods) < MIN_PERIODS:
        raise MeasurementError(f"PH0 gives {len(periods)} whole periods under ripple, fewer than {MIN_PERIODS}")
    mean = float(np.mean(periods))

    # Judge every cycle under ripple
    spacings = []
    rotation = 1
    for cycle in range(first, len(edges) - 1):
        good, spacing, _, missing = cycle_report(time, phases, edges, vdd, cycle)
        if missing:
            raise MeasurementError(f"PH{missing[0]} has no single rising edge in the PH0 cycle at "
                                   f"{edges[cycle] * 1e6:.4g} us")
        rotation &= int(good)
        spacings.extend(spacing)

    # Count stray edges after the ripple starts
    window = [(trace, rises[rises >= start], falls[falls >= start]) for trace, rises, falls in phases]

    # Check that RDY stays high
    rdy = table["rdy"][time >= start]

    return {
        "ripple_mhz": frequency * 1e-6,
        "ripple_mv": amplitude * 1e3,
        "ripple_cycles": cycles,
        "periods": len(periods),
        "period_mean_ns": mean * 1e9,
        "period_dev_pct": float(100 * np.max(np.abs(periods - mean)) / mean),
        "spacing_worst_deg": worst(spacings, NOMINAL_DEG),
        "spacing_min_deg": float(np.min(spacings)),
        "spacing_max_deg": float(np.max(spacings)),
        "rotation_ok": rotation,
        "stray_edges": stray_edges(window, mean),
        "rdy_low": int(np.min(rdy) < level),
    }


def table(folder, data="ripple.txt"):
    """Print one line for each run folder of a sweep; a run without figures prints its error and fails the table."""
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not runs:
        print(f"ripple: error: no run folders in {folder}", file=sys.stderr)
        return 1
    print("| Run | Ripple (MHz) | Period deviation (%) | Worst spacing (deg) | Spacings (deg) | Rotation | Stray edges | RDY low |")
    print("|---|---|---|---|---|---|---|---|")
    status = 0
    for run in runs:
        try:
            figures = measure(read_table(run / data))
        except MeasurementError as error:
            print(f"| {run.name} | failed: {error} | | | | | | |")
            status = 1
            continue
        print(f"| {run.name} | {figures['ripple_mhz']:.3g} | {figures['period_dev_pct']:.3f} | "
              f"{figures['spacing_worst_deg']:.2f} | {figures['spacing_min_deg']:.2f} to {figures['spacing_max_deg']:.2f} | "
              f"{figures['rotation_ok']} | {figures['stray_edges']} | {figures['rdy_low']} |")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.ripple", description="Measure the phases under supply ripple.")
    parser.add_argument("--data", default="ripple.txt", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--table", metavar="FOLDER", help="print a table of every run folder under FOLDER instead")
    args = parser.parse_args(argv)
    if args.table:
        return table(args.table, args.data)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
    print(f"measuring {path}", file=sys.stderr)
    try:
        figures = measure(read_table(path))
    except MeasurementError as error:
        print(f"ripple: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
