"""Synthetic code-step waveforms with known answers

This script wrote every code_step_*.txt file beside it. Run it again from
tests/cases after a change.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
ENABLE_AT = 0.1e-6
EDGE = 1e-9
STOP = 3.6e-6
START = 1.0e-6
PERIOD = 250e-9
STEP_UP = 2.0e-6


def square(delay, skew=None):
    """Breakpoints of a 50% square wave from START on, low before."""
    points = [(0.0, 0.0)]
    rise, cycle = START + delay, 0
    while rise < STOP:
        shift = skew(rise) if skew else 0.0
        for moment, low, high in ((rise + shift, 0.0, VDD), (rise + shift + PERIOD / 2, VDD, 0.0)):
            if moment + EDGE < STOP:
                points += [(moment, low), (moment + EDGE, high)]
        rise += PERIOD
        cycle += 1
    return points


def level(before, after, at=STEP_UP):
    """A level that moves from before to after at a time."""
    return [(0.0, 0.0), (ENABLE_AT, 0.0), (0.5e-6, before), (at, before), (at + 10e-9, after)]


def macro(prefix, name, vrep_error, skews=None, rdy_dip=None):
    columns = {}
    for index in range(8):
        columns[f"v({prefix}{index})"] = square(index * PERIOD / 8, (skews or {}).get(index))
    rdy = [(0.0, 0.0), (0.9e-6, 0.0), (0.91e-6, VDD)]
    if rdy_dip:
        moment, low = rdy_dip
        rdy += [(moment, VDD), (moment + 5e-9, low), (moment + 20e-9, VDD)]
    columns[f"{name}_rdy"] = rdy
    columns[f"{name}_vref"] = [(0.0, 0.0), (0.5e-6, 0.76)]
    columns[f"{name}_vrep"] = level(0.76, 0.76 + vrep_error)
    return columns


def lag_in_one_cycle(degrees, cycle_start):
    """A phase that lags by some degrees in the cycle that starts at a time."""
    return lambda rise: degrees / 360 * PERIOD if cycle_start <= rise < cycle_start + PERIOD else 0.0


def write(name, columns, stop=STOP, garble_row=None):
    times = sorted({0.0, stop, *(moment for points in columns.values() for moment, _ in points if moment <= stop)})
    grid = np.array(times)
    table = [grid] + [np.interp(grid, *np.array(points).T) for points in columns.values()]
    lines = [" ".join(f"{column:<14}" for column in ["time", *columns])]
    for row in np.array(table).T:
        lines.append(" ".join(f"{value: .7e}" for value in row))
    if garble_row is not None:
        lines[garble_row] = lines[garble_row].replace("e", "x", 3)
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(lines) - 1} rows")


def bench(low_error, high_error, low_skews=None, rdy_dip=None):
    columns = {"v(en)": [(0.0, 0.0), (ENABLE_AT - 2.5e-9, 0.0), (ENABLE_AT + 2.5e-9, VDD)], "v(vdd)": [(0.0, VDD)]}
    columns.update(macro("pl", "low", low_error, low_skews, rdy_dip))
    columns.update(macro("ph", "high", high_error))
    return columns


def main():
    # PH3 of the code 0 macro lags 1.5 degrees in the cycle after the step, RDY dips to 1.5 V
    step_cycle = START + 5 * PERIOD
    write("code_step_good.txt", bench(2.0e-3, -3.0e-3, {3: lag_in_one_cycle(1.5, step_cycle + 3 * PERIOD / 8)},
                                      rdy_dip=(2.7e-6, 1.5)))

    # Unequal VREP errors in both orders
    write("code_step_low_worse.txt", bench(-4.0e-3, 1.0e-3))
    write("code_step_high_worse.txt", bench(1.0e-3, -4.0e-3))

    # PH5 of the code 31 macro leaves its slot after the step
    write("code_step_broken.txt", bench(0.0, 0.0) | {
        "v(ph5)": square(5 * PERIOD / 8, lambda rise: 30 / 360 * PERIOD if rise > STEP_UP else 0.0)})

    # A run cut short and a garbled line
    write("code_step_truncated.txt", bench(0.0, 0.0), stop=3.2e-6)
    write("code_step_garbled.txt", bench(0.0, 0.0), garble_row=150)


if __name__ == "__main__":
    main()
