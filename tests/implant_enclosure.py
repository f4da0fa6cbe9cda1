"""Implant enclosure of diffusion and tap in drawn cells (sky130 rules nsd.5a and psd.5a)

Run with a Python that has the klayout module: python implant_enclosure.py CELL.gds ...
Prints one line a cell and rule, 'CELL RULE COUNT' with up to three places in um, and a
line 'CELL uncovered COUNT' for diffusion or tap under neither implant. The check takes no
exception for a tap butted to diffusion, which the drawing script does not draw.
"""

import pathlib
import sys

import klayout.db as db

ENCLOSURE_NM = 125
RULES = (("nsd.5a", (93, 44)), ("psd.5a", (94, 20)))


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def check(path):
    layout = db.Layout()
    layout.read(str(path))
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"implant_enclosure: {path} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    difftap = (region(layout, top, (65, 20)) + region(layout, top, (65, 44))).merged()
    if difftap.is_empty():
        raise SystemExit(f"implant_enclosure: {path} has no diffusion or tap")
    uncovered = difftap
    for rule, layer in RULES:
        implant = region(layout, top, layer)
        uncovered = uncovered - implant
        found = implant.enclosing_check(difftap & implant, ENCLOSURE_NM, False, db.Metrics.Euclidian)
        places = [f"({(pair.first.p1.x + pair.first.p2.x) / 2000:g}, {(pair.first.p1.y + pair.first.p2.y) / 2000:g})"
                  for pair in list(found.each())[:3]]
        print(" ".join([top.name, rule, str(found.count())] + places))
    print(top.name, "uncovered", uncovered.count())


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: implant_enclosure.py CELL.gds ...")
    for name in sys.argv[1:]:
        check(pathlib.Path(name))
