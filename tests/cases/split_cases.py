"""Synthetic timing-chain waveforms with known spacing parts"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
ENABLE_AT = 0.2e-6
RING_START = 1.0e-6
STOP = 2.8e-6
RING_PERIOD = 125e-9
DEGREE = 2 * RING_PERIOD / 360
LOGIC_EDGE = 1e-9
RING_EDGE = 20e-9
RING_SWING = 0.5
RING_COMMON = 0.45

# Nominal delays of the chain
CONVERTER_DELAY = 12e-9
LATCH_DELAY = 3.7e-9
BUFFER_DELAY = 0.6e-9

CLOCKS = ("ck0", "ck90", "ck180", "ck270")
LATCHES = ("q0", "q1", "q2", "q3", "qb0", "qb1", "qb2", "qb3")


def logic(events, start_high=False):
    """Breakpoints of a logic trace that toggles at each event, centred on it."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for moment, high in sorted(events):
        new = VDD if high else 0.0
        if new == level:
            continue
        points += [(moment - LOGIC_EDGE / 2, level), (moment + LOGIC_EDGE / 2, new)]
        level = new
    return points


def ring(rises, falls):
    """Breakpoints of a ring difference that crosses zero at each rise and fall."""
    low, high = -RING_SWING / 2, RING_SWING / 2
    points = [(0.0, low)]
    for moment, rising in sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls]):
        start, end = (low, high) if rising else (high, low)
        points += [(moment - RING_EDGE / 2, start), (moment + RING_EDGE / 2, end)]
    return points


def chain(ring_skew=0.0, converter=None, latch=None, dead_clock=None):
    """Every trace of the timing chain; skews are in output degrees, on one clock or latch output each."""
    converter = converter or {}
    latch = latch or {}
    cycles = int((STOP - RING_START) / RING_PERIOD) + 1
    starts = RING_START + RING_PERIOD * np.arange(cycles)

    # Ring crossings, with the O2 rising crossing moved by ring_skew
    crossings = {
        "ck0": starts,
        "ck90": starts + RING_PERIOD / 4 + ring_skew * DEGREE,
        "ck180": starts + RING_PERIOD / 2,
        "ck270": starts + 3 * RING_PERIOD / 4,
    }
    differences = {
        "o0": ring(crossings["ck0"], crossings["ck180"]),
        "o2": ring(crossings["ck90"], crossings["ck270"]),
    }

    # Converter clocks, high for half a ring period
    clock_rises = {}
    columns = {}
    for name in CLOCKS:
        rises = crossings[name] + CONVERTER_DELAY + converter.get(name, 0.0) * DEGREE
        if name == dead_clock:
            rises = rises[rises < RING_START + 2 * RING_PERIOD]
        clock_rises[name] = rises
        columns[name] = logic([(moment, True) for moment in rises] + [(moment + RING_PERIOD / 2, False) for moment in rises])

    # Latch ring: each clock edge sets one output in rotation order and clears its complement
    latch_events = {name: [] for name in LATCHES}
    ordered = sorted((moment, CLOCKS.index(name)) for name in CLOCKS for moment in clock_rises[name])
    for event, (moment, clock) in enumerate(ordered):
        if event % 4 != clock:
            break
        output = LATCHES[event % 8]
        complement = LATCHES[(event + 4) % 8]
        set_at = moment + LATCH_DELAY + latch.get(output, 0.0) * DEGREE
        latch_events[output].append((set_at, True))
        latch_events[complement].append((set_at, False))
    for name in LATCHES:
        columns[name] = logic(latch_events[name], start_high=name.startswith("qb"))
    phases = {f"ph{index}": logic([(moment + BUFFER_DELAY, high) for moment, high in latch_events[name]],
                                  start_high=name.startswith("qb"))
              for index, name in enumerate(LATCHES)}
    return phases, differences, columns


def write(name, phases, differences, columns, garble_row=None):
    breakpoints = [*phases.values(), *differences.values(), *columns.values()]
    grid = np.array(sorted({0.0, STOP, *(moment for points in breakpoints for moment, _ in points if 0 <= moment <= STOP)}))

    def trace(points):
        return np.interp(grid, *np.array(points).T)

    table = {f"v({key})": trace(points) for key, points in phases.items()}
    table["v(en)"] = trace([(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + 5e-9, VDD)])
    table["vbl"] = np.full_like(grid, 0.65)
    table["vref"] = np.full_like(grid, 0.76)
    table["vctat"] = np.full_like(grid, 0.3)
    table["v(vdd)"] = np.full_like(grid, VDD)
    table["i(vdd)"] = np.full_like(grid, -80e-6)
    for ring_name, points in differences.items():
        difference = trace(points)
        table[f"{ring_name}p"] = RING_COMMON + difference / 2
        table[f"{ring_name}n"] = RING_COMMON - difference / 2
    for key, points in columns.items():
        table[key] = trace(points)

    lines = [" ".join(f"{key:<14}" for key in ["time", *table])]
    for row in np.column_stack([grid, *table.values()]):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    if garble_row is not None:
        lines[garble_row] = lines[garble_row].replace("e", "x", 3)
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(lines) - 1} rows")


def main():
    # Ideal chain, every part exact
    write("split_ideal.txt", *chain())

    # Ring part largest, then converter, then latch; PH4 to PH5 is the worst pair
    write("split_ring_first.txt", *chain(ring_skew=1.0, converter={"ck90": -0.5},
                                        latch={"q1": 0.25, "qb1": 1.5, "qb2": 0.3}))

    # Converter part largest, then latch, then ring; PH0 to PH1 is the worst pair
    write("split_converter_first.txt", *chain(ring_skew=-0.25, converter={"ck90": 1.5},
                                             latch={"q1": -0.75, "qb1": -0.8, "q2": 0.2}))

    # CK90 stops after two ring periods while the phases run on
    phases, differences, columns = chain()
    _, _, dead = chain(dead_clock="ck90")
    columns["ck90"] = dead["ck90"]
    write("split_dead_clock.txt", phases, differences, columns)

    # A garbled row in the middle of the file
    write("split_garbled.txt", *chain(), garble_row=400)


if __name__ == "__main__":
    main()
