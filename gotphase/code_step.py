"""Code steps at both ends of the trim range"""

import argparse
import os
import sys

import numpy as np

from gotphase.phases import (MeasurementError, cycle_report, falling_crossings, read_table, rising_crossings,
                             stray_edges)

PHASES = 8
NOMINAL_DEG = 360.0 / PHASES
SPACING_TOLERANCE_DEG = 2.5

# Times of tb/code_step.sp
STOP = 3.6e-6
STEP_UP = 2.0e-6
STEP_DOWN = 2.6e-6

# VREP is averaged over this window at the end of the run
SETTLED_WINDOW = 0.3e-6

# Whole PH0 cycles that must follow the step back; code 0 at ss_125C_1v62 leaves one before the stop
CYCLES_AFTER_STEP = 1

# The two macros of the deck, by column prefix and the code each starts at
MACROS = (("pl", "low", 0), ("ph", "high", 31))


def phase_edges(table, prefix, enabled_at, level):
    phases = []
    for index in range(PHASES):
        trace = table[f"{prefix}{index}"]
        rises = rising_crossings(table["time"], trace, level)
        falls = falling_crossings(table["time"], trace, level)
        phases.append((trace, rises[rises > enabled_at], falls[falls > enabled_at]))
    return phases


def measure_macro(table, prefix, name, code, enabled_at, vdd, stop, up, down):
    """Figures of one macro: every cycle from its first good one to the end of the run."""
    time = table["time"]
    phases = phase_edges(table, prefix, enabled_at, vdd / 2)
    edges = phases[0][1]
    if len(edges) < 2:
        raise MeasurementError(f"PH0 of the code {code} macro rises {len(edges)} times after enable")
    cycles = [cycle_report(time, phases, edges, vdd, cycle) for cycle in range(len(edges) - 1)]

    # Find the first good cycle, which must come before the step
    def passes(report):
        return report[0] and np.all(np.abs(report[1] - NOMINAL_DEG) <= SPACING_TOLERANCE_DEG)

    good = [index for index, report in enumerate(cycles) if passes(report)]
    if not good:
        raise MeasurementError(f"the code {code} macro has no good cycle")
    first = good[0]
    if edges[first] >= up:
        raise MeasurementError(f"the code {code} macro starts at {edges[first] * 1e6:.3g} us, after the step at {up * 1e6:.3g} us")
    after = np.count_nonzero(edges[first:-1] > down)
    if after < CYCLES_AFTER_STEP:
        raise MeasurementError(f"the code {code} macro has {after} whole cycles after the step back, fewer than {CYCLES_AFTER_STEP}")

    kept = cycles[first:]
    spacings = np.concatenate([report[1] for report in kept])
    periods = np.array([report[2] for report in kept])

    # Read RDY from the first good cycle on, and VREP at the end
    rdy = table[f"{name}_rdy"]
    rdy_low = float(np.min(rdy[time >= edges[first]]))
    window = time >= stop - SETTLED_WINDOW
    error = float(np.mean(table[f"{name}_vrep"][window] - table[f"{name}_vref"][window]))
    return {
        "rotation_ok": int(all(report[0] for report in kept)),
        "spacing_low": float(np.min(spacings)),
        "spacing_high": float(np.max(spacings)),
        "stray_edges": stray_edges(phases, float(np.median(periods))),
        "rdy_low_v": rdy_low,
        "vrep_error_mv": 1e3 * error,
        "startup_us": float(edges[first + 1] - enabled_at) * 1e6,
        "fout_mhz": 1e-6 / float(np.mean(periods[-CYCLES_AFTER_STEP:])),
    }


def measure(table, stop=STOP, up=STEP_UP, down=STEP_DOWN):
    """Every figure of the code_step bench, from one waveform table."""
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the waveforms end at {time[-1] * 1e6:.4g} us, before the stop time {stop * 1e6:.4g} us")
    vdd = float(np.median(table["vdd"]))
    enable = rising_crossings(time, table["en"], vdd / 2)
    if len(enable) == 0:
        raise MeasurementError("EN never rises through VDD/2")
    macros = {code: measure_macro(table, prefix, name, code, enable[0], vdd, stop, up, down)
              for prefix, name, code in MACROS}

    figures = {
        "stray_edges": sum(macro["stray_edges"] for macro in macros.values()),
        "rotation_ok": int(all(macro["rotation_ok"] for macro in macros.values())),
        "spacing_deg": [min(macro["spacing_low"] for macro in macros.values()),
                        max(macro["spacing_high"] for macro in macros.values())],
        "rdy_low_v": min(macro["rdy_low_v"] for macro in macros.values()),
    }
    figures["rdy_low_share"] = figures["rdy_low_v"] / vdd
    errors = [macros[code]["vrep_error_mv"] for code in sorted(macros)]
    figures["vrep_error_mv"] = max(errors, key=abs)
    for code, macro in sorted(macros.items()):
        figures[f"vrep_error{code}_mv"] = macro["vrep_error_mv"]
        figures[f"spacing{code}_low_deg"] = macro["spacing_low"]
        figures[f"spacing{code}_high_deg"] = macro["spacing_high"]
        figures[f"startup{code}_us"] = macro["startup_us"]
        figures[f"fout{code}_mhz"] = macro["fout_mhz"]
    return figures


def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}" if isinstance(one, float) else f"{name} = {one}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.code_step", description="Measure the code steps at both trim ends.")
    parser.add_argument("--data", default="code_step.txt", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--stop", type=float, default=STOP, help="stop time of the transient, in seconds")
    parser.add_argument("--up", type=float, default=STEP_UP, help="time of the step away from the end code, in seconds")
    parser.add_argument("--down", type=float, default=STEP_DOWN, help="time of the step back, in seconds")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
    print(f"measuring {path}", file=sys.stderr)
    try:
        figures = measure(read_table(path), args.stop, args.up, args.down)
    except MeasurementError as error:
        print(f"code_step: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
