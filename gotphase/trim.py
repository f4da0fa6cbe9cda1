"""Trim search and the macro at the best code"""

import re
import sys
from pathlib import Path

from gotphase import oscillator, phases

ROOT = Path(__file__).resolve().parent.parent


def macro_deck(header, netlist, code):
    """The phases bench at one code, on sign-off's netlist."""
    deck = (ROOT / "tb/phases.sp").read_text()
    deck = re.sub(r"(?m)^\.include cells/gp_\w+\.sp\n", "", deck)
    deck = deck.replace(".include cells/gotphase.sp", f".include {header}\n.include {netlist}\n.include {ROOT}/cells/gotphase.sp")
    deck, count = re.subn(r"(?m)^\.param code=\d+$", f".param code={code}", deck)
    if count != 1:
        raise oscillator.RunError("tb/phases.sp no longer has one '.param code' line")
    return deck


def main():
    try:
        header, netlist, folder = oscillator.inputs()

        # Search on the oscillator
        print("searching the trim code on gp_oscillator", file=sys.stderr)
        deck = oscillator.oscillator_deck(header, netlist, oscillator.search_control())
        log = oscillator.run_ngspice(deck, folder, "search")
        code, _ = oscillator.search_result(oscillator.points(log), log)

        # Run the whole macro at that code
        print(f"running the macro at code {code}", file=sys.stderr)
        oscillator.run_ngspice(macro_deck(header, netlist, code), folder, "macro")
        figures = phases.measure(phases.read_table(folder / "phases.txt"), phases.STOP)
    except (oscillator.RunError, phases.MeasurementError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    if not figures["rotation_ok"]:
        print("trim: error: the macro did not run in rotation at the best code", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"fout_mhz = {figures['fout_mhz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
