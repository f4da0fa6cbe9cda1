"""Icarus benches of the frequency-lock search"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
TARGET = 512
WINDOW_S = 128e-6

TABLES = ROOT / "rtl" / "tables"
CASES = [ROOT / "tests" / "cases" / name
         for name in ("fll_code_0.txt", "fll_code_31.txt", "fll_middle.txt", "fll_dip.txt", "fll_stopped.txt",
                      "fll_stopped_high.txt", "fll_dead.txt")]
TYPICAL = ROOT / "rtl" / "tables" / "tt_027C_1v80.txt"
SEARCH_BENCH = ["rtl/gp_fll_tb.sv", "rtl/gp_osc_model.sv", "rtl/gp_fll.sv"]
RESET_BENCH = ["rtl/gp_fll_reset_tb.sv", "rtl/gp_fll.sv"]

SEARCH_RESULT = re.compile(
    r"^gp_fll_tb result: failures = (\d+), code = (-?\d+), lock_us = (-?[0-9.]+)$", re.M)
RESET_RESULT = re.compile(r"^gp_fll_reset_tb result: unknown_outputs = (\d+)$", re.M)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One run of the search bench: a table and the CK stimulus given to it."""
    name: str
    table: Path
    plusargs: tuple = ()


STIMULI = [
    Run("tt_027C_1v80_late_12us", TYPICAL, ("+ck_late_us=12",)),
    Run("tt_027C_1v80_late_50us", TYPICAL, ("+ck_late_us=50",)),
    Run("tt_027C_1v80_pause_200us", TYPICAL, ("+ck_pause_us=200", "+ck_pause_length_us=120")),
]


def read_table(path):
    """Frequencies in Hz of codes 0 to 31 from one f(code) table."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    frequencies = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if frequencies:
                raise BenchError(f"{path}:{number}: comment after the data")
            continue
        fields = text.split()
        try:
            code = int(fields[0])
            frequency = float(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: not 'code frequency_hz': {text!r}") from None
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: extra fields: {text!r}")
        if code != len(frequencies):
            raise BenchError(f"{path}:{number}: code {code} where {len(frequencies)} belongs")
        if not math.isfinite(frequency) or frequency < 0:
            raise BenchError(f"{path}:{number}: frequency {fields[1]} is neither 0 (a stopped ring) nor positive")
        frequencies.append(frequency)
        if len(frequencies) > CODES:
            raise BenchError(f"{path}:{number}: more than {CODES} codes")
    if len(frequencies) != CODES:
        raise BenchError(f"{path}: {len(frequencies)} codes, not {CODES}")
    return frequencies


def accepted_codes(frequencies):
    """Codes the search may end on.

    A window that opens at an arbitrary phase of CK holds the rounded-down
    count or one more, so a code passes when its nearer count is no farther
    from 512 than the farther count of the best code. A code at 0 Hz is a
    stopped ring and never passes, so a table with no running code has none.
    """
    nearer, farther = {}, {}
    for code, frequency in enumerate(frequencies):
        if frequency <= 0:
            continue
        count = math.floor(frequency * WINDOW_S)
        distances = (abs(count - TARGET), abs(count + 1 - TARGET))
        nearer[code] = min(distances)
        farther[code] = max(distances)
    if not nearer:
        return []
    limit = min(farther.values())
    return [code for code, distance in nearer.items() if distance <= limit]


def judged(accepted, code, lock_us):
    """Whether the end of a search agrees with the accepted codes of its table."""
    if not accepted:
        return lock_us < 0
    return lock_us >= 0 and code in accepted


def search_result(log):
    """Failures, final code and lock time from the search bench's final line."""
    found = SEARCH_RESULT.findall(log)
    if len(found) != 1:
        raise BenchError(f"the search bench printed {len(found)} result lines, not 1")
    failures, code, lock_us = found[0]
    return int(failures), int(code), float(lock_us)


def reset_result(log):
    """Unknown outputs from the reset test's final line."""
    found = RESET_RESULT.findall(log)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} result lines, not 1")
    return int(found[0])


def run(command, folder, log_name):
    """Run one tool in the project root and keep its output."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        sys.stderr.write(output)
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode} (log {folder / log_name})")
    return output


def compile_bench(sources, image, folder):
    run(["iverilog", "-g2012", "-Wall", "-o", image] + sources, folder, f"compile_{image.stem}.log")


def run_search(image, table, folder, plusargs=(), name=None):
    """Failures, final code and lock time of the search on one table."""
    command = ["vvp", "-n", image, f"+table={table}", *plusargs]
    return search_result(run(command, folder, f"search_{name or table.stem}.log"))


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def output_folder(argv):
    if len(argv) > 1:
        return Path(argv[1]).resolve()
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    raise BenchError("give an output folder, or run this through signoff")


def main(argv=None):
    argv = sys.argv if argv is None else argv
    try:
        folder = output_folder(argv)
        folder.mkdir(parents=True, exist_ok=True)

        # Check the tools and every table before any run
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        corners = sorted(TABLES.glob("*.txt"))
        if not corners:
            raise BenchError(f"{shown(TABLES)} holds no table")
        runs = [Run(path.stem, path) for path in corners + CASES] + STIMULI
        tables = {run.table: read_table(run.table) for run in runs}

        # Compile both benches
        print("compiling the search bench and the reset test", file=sys.stderr)
        search_image = folder / "gp_fll_tb.vvp"
        reset_image = folder / "gp_fll_reset_tb.vvp"
        compile_bench(SEARCH_BENCH, search_image, folder)
        compile_bench(RESET_BENCH, reset_image, folder)

        # Run the search on every table and stimulus
        failures = 0
        for case in runs:
            name = " ".join([str(shown(case.table)), *case.plusargs])
            bench_failures, code, lock_us = run_search(search_image, case.table, folder, case.plusargs, case.name)
            accepted = accepted_codes(tables[case.table])
            lock = f"lock {lock_us} us after release" if lock_us >= 0 else "no lock"
            print(f"{name}: code {code}, accepted {accepted}, {lock}, {bench_failures} failed checks",
                  file=sys.stderr)
            failures += bench_failures
            if not judged(accepted, code, lock_us) and bench_failures == 0:
                print(f"{name}: the bench passed code {code} ({lock}), which disagrees with the accepted codes",
                      file=sys.stderr)
                failures += 1

        # Run the reset test
        unknown_outputs = reset_result(run(["vvp", "-n", reset_image], folder, "reset.log"))
        print(f"reset test: {unknown_outputs} unknown outputs", file=sys.stderr)
    except (BenchError, OSError) as error:
        print(f"fll: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
