"""Synthetic phase waveforms with known answers"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
ENABLE_AT = 0.2e-6
EDGE = 2e-9
STOP = 5.7e-6
IDD = 80e-6


def square(period, delay, start, stop, skew=None):
    """Breakpoints of a 50% square wave with linear edges, low before start."""
    points = [(0.0, 0.0)]
    rise = start + delay
    cycle = 0
    while rise < stop:
        shift = skew(cycle) if skew else 0.0
        for moment, low, high in ((rise + shift, 0.0, VDD), (rise + shift + period / 2, VDD, 0.0)):
            if moment + EDGE < stop:
                points += [(moment, low), (moment + EDGE, high)]
        rise += period
        cycle += 1
    return points


def write(name, columns, stop=STOP, garble_row=None):
    times = sorted({0.0, stop, *(moment for points in columns.values() for moment, _ in points if moment <= stop)})
    grid = np.array(times)
    table = [grid] + [np.interp(grid, *np.array(points).T) for points in columns.values()]
    lines = [" ".join(f"{name:<14}" for name in ["time", *columns])]
    for row in np.array(table).T:
        lines.append(" ".join(f"{value: .7e}" for value in row))
    if garble_row is not None:
        lines[garble_row] = lines[garble_row].replace("e", "x", 3)
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(lines) - 1} rows")


def burst(start, count, width, edge=0.5e-9):
    """Breakpoints of count short high pulses, low before and after."""
    points = [(0.0, 0.0)]
    for pulse in range(count):
        rise = start + 2 * pulse * width
        points += [(rise, 0.0), (rise + edge, VDD), (rise + width, VDD), (rise + width + edge, 0.0)]
    return points


def macro(frequency=4e6, order=range(8), skews=None, hold=None, stop=STOP, ctat=0.3, slot=None,
          glitch=None, weak=None):
    period = 1 / frequency
    start = 1.0e-6
    columns = {}
    step = slot
    for index in range(8):
        slot = order[index]
        points = square(period, slot * (step or period / 8), start, stop, (skews or {}).get(index))
        if hold and index == hold[0]:
            points = [(moment, value) for moment, value in points if moment < hold[1]] + [(hold[1], 0.0)]
        if glitch:
            points = burst(*glitch) + [(moment, value) for moment, value in points if moment >= start]
        if weak and index == weak[0]:
            points = [(moment, min(value, weak[3]) if weak[1] <= moment <= weak[2] else value)
                      for moment, value in points]
        columns[f"v(ph{index})"] = points
    columns["v(en)"] = [(0.0, 0.0), (ENABLE_AT - 2.5e-9, 0.0), (ENABLE_AT + 2.5e-9, VDD)]
    columns["v(vbl)"] = [(0.0, 0.0), (ENABLE_AT, 0.0), (0.8e-6, 0.65)]
    columns["vref"] = [(0.0, 0.0), (ENABLE_AT, 0.0), (0.5e-6, 0.65)]
    columns["vctat"] = [(0.0, 0.0), (ENABLE_AT, 0.0), (0.4e-6, ctat)]
    columns["v(vdd)"] = [(0.0, VDD)]
    columns["i(vdd)"] = [(0.0, -IDD)]
    return columns


def late_start(cycle):
    """PH3 lags 5 degrees in the first two cycles."""
    return 5 / 360 * 250e-9 if cycle < 2 else 0.0


def main():
    write("good.txt", macro())
    write("double.txt", macro(frequency=8e6))
    write("late_start.txt", macro(skews={3: late_start}))
    write("skewed.txt", macro(skews={3: lambda cycle: 2 / 360 * 250e-9}))
    write("swapped.txt", macro(order=[0, 1, 3, 2, 4, 5, 6, 7]))
    write("reversed.txt", macro(order=[0, 7, 6, 5, 4, 3, 2, 1]))
    write("missing_edge.txt", macro(hold=(5, 5.0e-6)))
    write("truncated.txt", macro(stop=3.2e-6), stop=3.2e-6)
    write("garbled.txt", macro(), garble_row=300)
    write("ctat_dead.txt", macro(ctat=0.0))
    write("bunched.txt", macro(slot=2 / 360 * 250e-9))
    write("glitch_start.txt", macro(glitch=(0.3e-6, 5, 4e-9)))
    write("weak_pulse.txt", macro(weak=(5, 5.40e-6, 5.54e-6, 1.2)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
