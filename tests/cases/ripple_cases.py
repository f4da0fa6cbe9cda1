"""Synthetic waveforms of the supply ripple bench with known answers"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
ENABLE_AT = 0.1e-6
READY_AT = 1.0e-6
EDGE = 1e-9
NOMINAL = 250e-9
FIRST_EDGE = 0.5e-6
RIPPLE_START = 1.8e-6
RIPPLE_HZ = 1.25e6
RIPPLE_V = 0.05
STOP = 4.2e-6
GRID = 2e-9

# PH0 periods under ripple, in ns; the peak deviation is 0.9 ns in each, first above and then below the mean
ABOVE_FIRST = [250.0, 251.0, 250.0, 249.4] * 2
BELOW_FIRST = [250.0, 249.0, 250.0, 250.6] * 2


def ph0_edges(periods, stop):
    """PH0 rising edges, at the nominal period until the ripple starts and then at the given periods."""
    edges = [FIRST_EDGE]
    while edges[-1] < RIPPLE_START:
        edges.append(edges[-1] + NOMINAL)
    for period in periods:
        edges.append(edges[-1] + period * 1e-9)
    return [edge for edge in edges if edge + EDGE < stop]


def phase_points(edges, index, skews):
    """Breakpoints of one phase, each pulse half of its PH0 period, shifted by skews[cycle] degrees."""
    points = [(0.0, 0.0)]
    ends = [*edges[1:], edges[-1] + edges[-1] - edges[-2]]
    for cycle, (start, end) in enumerate(zip(edges, ends)):
        period = end - start
        rise = start + (index / 8 + skews.get((cycle, index), 0.0) / 360) * period
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def write(name, periods=ABOVE_FIRST, skews=None, stop=STOP, ripple_v=RIPPLE_V, garble_row=None):
    edges = ph0_edges(periods, stop)
    columns = {f"v(ph{index})": phase_points(edges, index, skews or {}) for index in range(8)}
    times = sorted({*np.arange(0.0, stop + GRID / 2, GRID), *(moment for points in columns.values()
                                                             for moment, _ in points if moment <= stop)})
    grid = np.array(times)

    # Sample the phases, enable, ripple and the other columns of the bench
    table = {name: np.interp(grid, *np.array(points).T) for name, points in columns.items()}
    table["v(en)"] = np.interp(grid, [0.0, ENABLE_AT, ENABLE_AT + 5e-9], [0.0, 0.0, VDD])
    since = np.maximum(grid - RIPPLE_START, 0.0)
    ripple = np.where(since > GRID / 10, ripple_v * np.sin(2 * np.pi * RIPPLE_HZ * since), 0.0)
    table["v(vdd)"] = VDD + ripple
    table["v(ripple)"] = ripple
    table["i(vsup)"] = np.full_like(grid, -100e-6)
    table["vbl"] = np.full_like(grid, 0.85)
    table["rdy"] = np.where(grid >= READY_AT, VDD, 0.0)

    lines = [" ".join(f"{column:<14}" for column in ["time", *table])]
    for row in np.array([grid, *table.values()]).T:
        lines.append(" ".join(f"{value: .8e}" for value in row))
    if garble_row is not None:
        lines[garble_row] = lines[garble_row].replace("e", "x", 3)
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(lines) - 1} rows")


def main():
    write("ripple_above.txt")
    write("ripple_below.txt", periods=BELOW_FIRST)
    write("ripple_skewed.txt", skews={(9, 3): 1.5, (9, 4): 0.5})
    write("ripple_flat.txt", ripple_v=0.0)
    write("ripple_short.txt", stop=2.9e-6)
    write("ripple_garbled.txt", garble_row=900)
    return 0


if __name__ == "__main__":
    sys.exit(main())
