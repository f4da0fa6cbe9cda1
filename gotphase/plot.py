"""Plot of the eight phases"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gotphase import phases


def main(argv=None):
    source, target = (argv or sys.argv[1:])[:2]
    table = phases.read_table(source)
    time = table["time"]

    # Show the last two output periods
    edges = phases.rising_crossings(time, phases.phase_column(table, 0), float(np.median(table["vdd"])) / 2)
    if len(edges) < 3:
        print(f"plot: {source} has fewer than two PH0 periods", file=sys.stderr)
        return 1
    window = (time >= edges[-3]) & (time <= edges[-1])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index in range(phases.PHASES):
        axis.plot((time[window] - edges[-3]) * 1e9, phases.phase_column(table, index)[window] + 2.2 * (7 - index),
                  linewidth=1)
    axis.set_yticks([2.2 * (7 - index) + 0.9 for index in range(phases.PHASES)], [f"PH{index}" for index in range(phases.PHASES)])
    axis.set_xlabel("time (ns)")
    axis.set_title("gotphase outputs, typical, code 16")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
