"""Frequency drift over supply and temperature at the code trimmed at 27 C"""

import re
import sys
from pathlib import Path

from gotphase import oscillator

SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 125)
REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27

# A point closer than this to the reference ran at the reference conditions
IDENTICAL = 1e-7


def supply_control():
    """Search at the reference point, then the best code at both supply ends."""
    lines = [oscillator.search_control()]
    for volts in SUPPLIES:
        lines += [f"alterparam vdd = {volts}", oscillator.measure_point(supply_label(volts))]
    return "\n".join(lines)


def supply_label(volts):
    return f"supply_{volts}".replace(".", "v")


def temperature_label(degrees):
    return f"temp_{degrees}".replace("-", "n")


def temperature_header(text, degrees):
    """The corner's header with its temperature changed."""
    changed, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {degrees}", text)
    if count != 1:
        raise oscillator.RunError(f"the header has {count} .temp lines, not one")
    return changed


def fixed_code_control(code, label):
    """One point at a fixed code."""
    return f"""let code = {code}
let fout = 0
let drift = 0
alterparam code = $&code
{oscillator.measure_point(label)}"""


def change_pct(values, reference):
    return 100 * (max(values) - min(values)) / reference


def check_moved(reference, points):
    """Refuse points that repeat the reference exactly, which means their condition never took effect."""
    for label, fout in points.items():
        if abs(fout - reference) <= IDENTICAL * reference:
            raise oscillator.RunError(f"point {label} gives exactly the reference frequency, so its condition never took effect")


def main():
    try:
        header, netlist, folder = oscillator.inputs()
        header_text = Path(header).read_text()
        if f".temp {REFERENCE_TEMP}" not in header_text or f".param vdd={REFERENCE_VDD}" not in header_text:
            raise oscillator.RunError(f"the drift bench must start at {REFERENCE_TEMP} C and {REFERENCE_VDD} V")

        # Trim at the reference point and sweep the supply in one session
        print("trimming at 27 C and 1.8 V, then sweeping the supply", file=sys.stderr)
        log = oscillator.run_ngspice(oscillator.oscillator_deck(header, netlist, supply_control()), folder, "supply")
        searched = oscillator.points(log)
        code, reference = oscillator.search_result(searched, log)
        found = {label: fout for label, _, fout in searched}

        # Run each temperature in its own session, because .temp can't change after the circuit is read
        for degrees in TEMPERATURES:
            label = temperature_label(degrees)
            print(f"running code {code} at {degrees} C", file=sys.stderr)
            path = folder / f"header_{label}.spice"
            path.write_text(temperature_header(header_text, degrees))
            deck = oscillator.oscillator_deck(path, netlist, fixed_code_control(code, label))
            found.update({name: fout for name, _, fout in oscillator.points(oscillator.run_ngspice(deck, folder, label))})

        needed = [*map(supply_label, SUPPLIES), *map(temperature_label, TEMPERATURES)]
        missing = [label for label in needed if label not in found]
        if missing:
            raise oscillator.RunError(f"the drift run has no point {missing[0]}")
        check_moved(reference, {label: found[label] for label in needed})
    except oscillator.RunError as error:
        print(f"drift: error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    supplies = [reference, *(found[supply_label(volts)] for volts in SUPPLIES)]
    temperatures = [reference, *(found[temperature_label(degrees)] for degrees in TEMPERATURES)]
    print(f"supply_change_pct = {change_pct(supplies, reference):.4g}")
    print(f"temp_change_pct = {change_pct(temperatures, reference):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
