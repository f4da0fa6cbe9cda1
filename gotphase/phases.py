"""Phase measurement of the eight outputs"""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

PHASES = 8
NOMINAL_DEG = 360.0 / PHASES

# Spacing band of the specification's spacing row, used to date the start-up
SPACING_TOLERANCE_DEG = 2.5

# VBL counts as settled within this band of its final value
SETTLE_BAND_V = 5e-3

# The CTAT node of a cell stuck in its zero-current state sits at VSS
CTAT_STARTED_V = 0.1

# A phase output must reach within this share of each rail in a cycle
RAIL_SHARE = 0.1

MEASURED_CYCLES = 4

# Stop time of tb/phases.sp
STOP = 2.8e-6


class MeasurementError(Exception):
    """The waveform file can't give a trustworthy figure."""


@dataclass
class Table:
    names: list
    columns: dict

    def __getitem__(self, name):
        for key in (name, f"v({name})"):
            if key in self.columns:
                return self.columns[key]
        raise MeasurementError(f"no column {name} in the waveform file (it has {', '.join(self.names)})")


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None

    # Check the header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: line 1 is not a header that starts with 'time': {lines[0][:80]!r}")

    # Parse every row strictly, so a cut or garbled line is never skipped
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            if number == len(lines):
                continue
            raise MeasurementError(f"{path}: line {number} is empty")
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} has a value that is not a number: {line.strip()[:80]!r}") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}: line {number} has a value that is not finite: {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return Table(names, {name: data[:, index] for index, name in enumerate(names)})


def rising_crossings(time, value, level):
    """Times at which value rises through level, by linear interpolation."""
    below = value < level
    starts = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def falling_crossings(time, value, level):
    """Times at which value falls through level."""
    return rising_crossings(time, -value, -level)


def phase_column(table, index):
    for name in (f"v(ph{index})", f"ph{index}"):
        if name in table.columns:
            return table.columns[name]
    raise MeasurementError(f"no column for PH{index} in the waveform file")


def supply_current(table):
    """Current drawn from VDD, positive into the macro."""
    for name in ("i(vdd)", "vdd#branch"):
        if name in table.columns:
            # ngspice counts a source's current from its positive node through it
            return -table.columns[name]
    raise MeasurementError("no supply current column i(vdd) in the waveform file")


def worst(values, nominal):
    """The value farthest from nominal; the first one wins a tie."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values - nominal))])


def largest_error(spacings, nominal=NOMINAL_DEG):
    """Largest distance of any spacing from nominal; a missing spacing is an error."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size == 0 or not np.all(np.isfinite(spacings)):
        raise MeasurementError("a spacing is missing, so the largest spacing error is unknown")
    return float(np.max(np.abs(spacings - nominal)))


def pulses_reach_rails(time, phase, vdd, start, end):
    """True when every pulse that starts in [start, end) reaches within RAIL_SHARE of its rail before it ends."""
    trace, rises, falls = phase
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    for index, (moment, rising) in enumerate(edges):
        if not start <= moment < end:
            continue
        until = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        inside = trace[(time >= moment) & (time <= until)]
        if len(inside) == 0:
            return False
        if rising and inside.max() <= (1 - RAIL_SHARE) * vdd:
            return False
        if not rising and inside.min() >= RAIL_SHARE * vdd:
            return False
    return True


def stray_edges(phases, period):
    """Number of PH edges that bound a pulse shorter than a quarter period, which no rotation makes."""
    count = 0
    for _, rises, falls in phases:
        edges = np.sort(np.concatenate([rises, falls]))
        short = np.diff(edges) < period / 4
        bounding = np.zeros(len(edges), dtype=bool)
        bounding[:-1] |= short
        bounding[1:] |= short
        count += int(np.count_nonzero(bounding))
    return count


def cycle_report(time, phases, edges, vdd, cycle):
    """Rotation, rail-to-rail swing and the eight spacings of one PH0 cycle."""
    start, end = edges[cycle], edges[cycle + 1]
    period = end - start
    rises = []
    ordered = True
    for index in range(1, PHASES):
        inside = phases[index][1][(phases[index][1] >= start) & (phases[index][1] < end)]
        if len(inside) != 1:
            ordered = False
            rises.append(np.nan)
        else:
            rises.append(inside[0])
    times = np.array([start, *rises, end])
    if ordered and np.any(np.diff(times) <= 0):
        ordered = False

    # Check that each phase rises in its own eighth of the period
    slots = start + np.arange(PHASES + 1) * period / PHASES
    if ordered and np.any(np.abs(times - slots) >= period / (2 * PHASES)):
        ordered = False

    # Check the swing of every pulse that starts within the cycle
    swing = all(pulses_reach_rails(time, phase, vdd, start, end) for phase in phases)

    spacing = 360.0 * np.diff(times) / period
    missing = [index for index in range(1, PHASES) if np.isnan(times[index])]
    return ordered and swing, spacing, period, missing


def phase_edges(table):
    """Supply, enable time, and each phase's trace with its edges after enable."""
    time = table["time"]
    vdd = float(np.median(table["vdd"]))
    level = vdd / 2

    # Find the enable edge
    enable = rising_crossings(time, table["en"], level)
    if len(enable) == 0:
        raise MeasurementError("EN never rises through VDD/2")
    enabled_at = enable[0]

    phases = []
    for index in range(PHASES):
        trace = phase_column(table, index)
        rises = rising_crossings(time, trace, level)
        falls = falling_crossings(time, trace, level)
        phases.append((trace, rises[rises > enabled_at], falls[falls > enabled_at]))
    edges = phases[0][1]
    if len(edges) < MEASURED_CYCLES + 1:
        raise MeasurementError(f"PH0 rises {len(edges)} times after enable, fewer than the {MEASURED_CYCLES + 1} that four cycles need")
    return vdd, enabled_at, phases, edges


def measure(table, stop, spacing_tolerance=SPACING_TOLERANCE_DEG):
    """Every figure of the phases bench, from one waveform table."""
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the waveforms end at {time[-1] * 1e6:.4g} us, before the stop time {stop * 1e6:.4g} us")
    vdd, enabled_at, phases, edges = phase_edges(table)

    # Judge every whole PH0 cycle
    cycles = [cycle_report(time, phases, edges, vdd, cycle) for cycle in range(len(edges) - 1)]
    last = cycles[-MEASURED_CYCLES:]
    for cycle, report in enumerate(last):
        missing = report[3]
        if missing:
            raise MeasurementError(f"PH{missing[0]} has no single rising edge in measured cycle {cycle + 1} of {MEASURED_CYCLES}")

    def passes(report):
        good, spacing = report[:2]
        return good and np.all(np.abs(spacing - NOMINAL_DEG) <= spacing_tolerance)

    # Date the start-up by the first cycle after which every cycle passes
    first = len(cycles)
    while first > 0 and passes(cycles[first - 1]):
        first -= 1
    if first == len(cycles):
        startup = None
    else:
        if len(cycles) - first < MEASURED_CYCLES:
            raise MeasurementError(f"only {len(cycles) - first} good cycles after the start-up, fewer than {MEASURED_CYCLES}")
        startup = edges[first + 1] - enabled_at

    figures = {}
    figures["rotation_ok"] = int(all(report[0] for report in last))
    spacings = np.array([report[1] for report in last])
    figures["spacing_deg"] = [worst(spacings[:, index], NOMINAL_DEG) for index in range(PHASES)]
    figures["spacing_error_deg"] = largest_error(figures["spacing_deg"])
    figures["spacing01_deg"] = float(np.mean(spacings[:, 0]))
    periods = np.array([report[2] for report in last])
    figures["fout_mhz"] = float(1e-6 / np.mean(periods))
    figures["stray_edges"] = stray_edges(phases, float(np.mean(periods)))
    if startup is not None:
        figures["startup_us"] = startup * 1e6

    # Average the supply current over the last four whole cycles
    start, end = edges[-MEASURED_CYCLES - 1], edges[-1]
    window = (time >= start) & (time <= end)
    current = supply_current(table)
    figures["idd_ua"] = float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * 1e6)

    # Settle VBL, VREF and the CTAT current, and refuse a CTAT cell that never started
    final_from = edges[-MEASURED_CYCLES - 1]
    ctat = table["vctat"]
    if np.mean(ctat[time >= final_from]) < CTAT_STARTED_V:
        figures["bias_error"] = f"the CTAT node ends below {CTAT_STARTED_V} V, so the CTAT cell never started"
        return figures
    times = [settle_time(time, table[name], enabled_at, final_from, periods.mean()) for name in ("vbl", "vref", "vctat")]
    if None in times:
        figures["bias_error"] = "VBL, VREF or the CTAT node never settled within the run"
    else:
        figures["bias_settle_us"] = max(times) * 1e6
    return figures


def settle_time(time, trace, enabled_at, final_from, period):
    """Time from enable until the trace, averaged over one period, stays within the settling band."""
    grid = np.arange(enabled_at, time[-1], period / 50)
    sampled = np.interp(grid, time, trace)
    width = 50
    if len(sampled) < 2 * width:
        return None
    smooth = np.convolve(sampled, np.ones(width) / width, mode="valid")
    centres = grid[width // 2:width // 2 + len(smooth)]
    final = float(np.mean(trace[time >= final_from]))
    outside = np.nonzero(np.abs(smooth - final) > SETTLE_BAND_V)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(smooth) - 1:
        return None
    return float(centres[outside[-1] + 1] - enabled_at)


def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}" if isinstance(one, float) else f"{name} = {one}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.phases", description="Measure the eight phase outputs.")
    parser.add_argument("--data", default="phases.txt", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--stop", type=float, default=STOP, help="stop time of the transient, in seconds")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
    print(f"measuring {path}", file=sys.stderr)
    try:
        figures = measure(read_table(path), args.stop)
    except MeasurementError as error:
        print(f"phases: error: {error}", file=sys.stderr)
        return 1
    if "startup_us" not in figures:
        print("phases: startup_us not printed, because no cycle run to the end passed", file=sys.stderr)
    if "bias_error" in figures:
        print(f"phases: bias_settle_us not printed, because {figures.pop('bias_error')}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
