"""Frequency drift over supply and temperature at the code trimmed at 27 C"""

import sys

from gotphase import oscillator

SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 125)
REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27


def drift_control():
    """Search at the reference point, then the same code at the supply and temperature ends."""
    lines = [oscillator.search_control(), oscillator.measure_point("reference")]
    for volts in SUPPLIES:
        lines += [f"alterparam vdd = {volts}", oscillator.measure_point(f"supply_{volts}".replace(".", "v"))]
    lines.append(f"alterparam vdd = {REFERENCE_VDD}")
    for degrees in TEMPERATURES:
        lines += [f"option temp = {degrees}", oscillator.measure_point(f"temp_{degrees}".replace("-", "n"))]
    return "\n".join(lines)


def change_pct(values, reference):
    return 100 * (max(values) - min(values)) / reference


def main():
    try:
        header, netlist, folder = oscillator.inputs()
        header_text = open(header).read()
        if f".temp {REFERENCE_TEMP}" not in header_text or f".param vdd={REFERENCE_VDD}" not in header_text:
            raise oscillator.RunError(f"the drift bench must start at {REFERENCE_TEMP} C and {REFERENCE_VDD} V")
        print("trimming at 27 C and 1.8 V, then sweeping supply and temperature", file=sys.stderr)
        log = oscillator.run_ngspice(oscillator.oscillator_deck(header, netlist, drift_control()), folder, "drift")
        found = {label: fout for label, _, fout in oscillator.points(log)}
        needed = ["reference", "supply_1v62", "supply_1v98", "temp_n40", "temp_125"]
        missing = [label for label in needed if label not in found]
        if missing:
            raise oscillator.RunError(f"the drift run has no point {missing[0]}")
    except oscillator.RunError as error:
        print(f"drift: error: {error}", file=sys.stderr)
        return 1
    reference = found["reference"]
    print(f"code = {oscillator.best_code(log)}")
    print(f"supply_change_pct = {change_pct([reference, found['supply_1v62'], found['supply_1v98']], reference):.4g}")
    print(f"temp_change_pct = {change_pct([reference, found['temp_n40'], found['temp_125']], reference):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
