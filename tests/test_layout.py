"""Implant enclosure of the drawn core cells (sky130 rules nsd.5a and psd.5a)

The cells are drawn afresh by layout/core.py and read by tests/implant_enclosure.py, both in
the Python that has the klayout module, as make layout runs it.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CELLS = ("gp_latch_ring", "gp_ring", "gp_replica_bias")
RULES = ("nsd.5a", "psd.5a", "uncovered")
LINE = re.compile(r"^(\w+) (nsd\.5a|psd\.5a|uncovered) (\d+)( .*)?$")
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/usr/bin/python3"


def run(*command, cwd=ROOT):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"{' '.join(map(str, command))} failed:\n{done.stdout}\n{done.stderr}"
    return done.stdout


def counts(script, out):
    """Draw the cells with script into out and count the places that break each rule."""
    run(LAYOUT_PYTHON, script, *CELLS, "--cells", ROOT / "cells", "--out", out)
    text = run(LAYOUT_PYTHON, ROOT / "tests" / "implant_enclosure.py", *(out / f"{cell}.gds" for cell in CELLS))
    print(text)
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line from implant_enclosure.py: {line!r}"
        found[match[1], match[2]] = int(match[3])
    missing = [(cell, rule) for cell in CELLS for rule in RULES if (cell, rule) not in found]
    assert not missing, f"no figure for {missing}"
    return found


def test_drawn_cells_meet_implant_enclosure(tmp_path):
    found = counts(ROOT / "layout" / "core.py", tmp_path / "gds")
    broken = {key: count for key, count in found.items() if count}
    assert not broken, f"places that break the implant rules: {broken}"


def test_short_tap_implant_is_found(tmp_path):
    """The planted fault ends each row's implants 0.1 um past its tap strip."""
    assert shutil.which("patch"), "patch is not installed"
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "core.py", copy / "layout" / "core.py")
    with open(ROOT / "tests" / "faults" / "short_tap_implant.patch") as patch:
        done = subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = counts(copy / "layout" / "core.py", tmp_path / "gds")
    for cell in CELLS:
        assert found[cell, "nsd.5a"] > 0 and found[cell, "psd.5a"] > 0, f"{cell}: {found}"
