"""Supply sensitivity against the ring pair well bias"""

import re
import sys
from pathlib import Path

from gotphase import drift, oscillator

CODE = 16

# Well nets to compare: as built (VW from the follower in gp_replica_bias), and VDD
WELLS = ("VW", "VDD")


def rewire(netlist, well):
    """The netlist with every PMOS body on VW moved to the given net."""
    lines, moved = [], 0
    for line in netlist.split("\n"):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and "pfet" in fields[5] and fields[4].upper() == "VW":
            fields[4] = well
            line, moved = " ".join(fields), moved + 1
        lines.append(line)
    if moved == 0:
        raise oscillator.RunError("no PMOS body sits on VW in the netlist")
    return "\n".join(lines), moved


def supply_control():
    """One fixed code at the three supplies."""
    lines = [drift.fixed_code_control(CODE, "supply_1v8")]
    for volts in drift.SUPPLIES:
        lines += [f"alterparam vdd = {volts}", oscillator.measure_point(drift.supply_label(volts))]
    return "\n".join(lines)


def main():
    try:
        header, netlist, folder = oscillator.inputs()
        text = Path(netlist).read_text()
        results = {}
        for well in WELLS:
            changed, moved = rewire(text, well)
            path = folder / f"netlist_{well}.spice"
            path.write_text(changed)
            print(f"running code {CODE} with {moved} PMOS bodies on {well}", file=sys.stderr)
            log = oscillator.run_ngspice(oscillator.oscillator_deck(header, path, supply_control()), folder, f"wells_{well}")
            found = {label: fout for label, _, fout in oscillator.points(log)}
            needed = ["supply_1v8", *map(drift.supply_label, drift.SUPPLIES)]
            missing = [label for label in needed if label not in found]
            if missing:
                raise oscillator.RunError(f"the run with wells on {well} has no point {missing[0]}")
            drift.check_moved(found["supply_1v8"], {label: found[label] for label in needed[1:]})
            results[well] = (found["supply_1v8"], drift.change_pct([found[label] for label in needed], found["supply_1v8"]))
    except oscillator.RunError as error:
        print(f"wellstudy: error: {error}", file=sys.stderr)
        return 1

    for well, (fout, change) in results.items():
        name = re.sub(r"\W", "", well.lower())
        print(f"fout_{name}_mhz = {fout:.5g}")
        print(f"supply_change_{name}_pct = {change:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
