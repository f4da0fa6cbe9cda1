"""Spacing over mismatch samples"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

NOMINAL_DEG = 45.0
SPACING_TOLERANCE_DEG = 2.5

# Sigma targets of the PH0 to PH1 spacing over 30 fixed seeds
SIGMA_TARGET_DEG = {"tt_027C_1v80": 0.5}
SIGMA_TARGET_OTHER_DEG = 0.55

FIGURES = ("spacing01_deg", "spacing_error_deg", "stray_edges", "rotation_ok")


class MismatchError(Exception):
    """A sample folder can't give its figures."""


def read_figures(path):
    """The 'name = value' lines of one sample's post.log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"can't read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MismatchError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path}: {match.group(1)} is not finite")
        figures.setdefault(match.group(1), value)
    return figures


def sample_folders(folder, corner):
    """Sample folders of one corner, in seed order."""
    root = Path(folder) / "spec" / "phases"
    found = []
    for path in root.glob(f"{corner}_sample_*"):
        number = path.name.rsplit("_", 1)[1]
        if number.isdigit():
            found.append((int(number), path))
    return [path for _, path in sorted(found)]


def summarise(folder, corner, samples):
    """Figures over the samples of one corner; every sample must give every figure."""
    folders = sample_folders(folder, corner)
    if len(folders) != samples:
        raise MismatchError(f"{corner}: {len(folders)} sample folders under {folder}, not {samples}")
    rows = []
    for path in folders:
        figures = read_figures(path / "post.log")
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise MismatchError(f"{path.name}: no {', '.join(missing)} in post.log")
        rows.append(figures)
    spacing01 = np.array([row["spacing01_deg"] for row in rows])
    errors = np.array([row["spacing_error_deg"] for row in rows])
    worst = int(np.argmax(errors))
    target = SIGMA_TARGET_DEG.get(corner, SIGMA_TARGET_OTHER_DEG)
    summary = {
        "corner": corner,
        "samples": len(rows),
        "sigma_deg": float(np.std(spacing01, ddof=1)),
        "sigma_target_deg": target,
        "worst_error_deg": float(errors[worst]),
        "worst_sample": folders[worst].name.rsplit("_", 1)[1],
        "outside": int(np.count_nonzero(errors > SPACING_TOLERANCE_DEG)),
        "stray": int(sum(1 for row in rows if row["stray_edges"] > 0)),
        "unrotated": int(sum(1 for row in rows if row["rotation_ok"] < 1)),
    }
    summary["met"] = (summary["sigma_deg"] <= target and summary["outside"] == 0
                      and summary["stray"] == 0 and summary["unrotated"] == 0)
    return summary


def table(summaries):
    lines = ["corner          samples  sigma (target)   worst error (sample)  outside  stray  unrotated  result"]
    for item in summaries:
        lines.append(
            f"{item['corner']:<15} {item['samples']:>7}  {item['sigma_deg']:.3f} ({item['sigma_target_deg']:.2f})"
            f"    {item['worst_error_deg']:6.3f} ({item['worst_sample']:>2})"
            f"           {item['outside']:>7}  {item['stray']:>5}  {item['unrotated']:>9}  "
            f"{'met' if item['met'] else 'missed'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.mismatch",
                                     description="Sigma and worst spacing error over mismatch samples of the phases bench.")
    parser.add_argument("folder", help="folder holding one signoff sim run folder for each corner, named after it")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    summaries = []
    failed = False
    for corner in args.corners:
        print(f"reading {args.samples} samples at {corner}", file=sys.stderr)
        try:
            summaries.append(summarise(Path(args.folder) / corner, corner, args.samples))
        except MismatchError as error:
            print(f"mismatch: error: {error}", file=sys.stderr)
            failed = True
    if summaries:
        print(table(summaries))
    print("a sample is outside when a spacing leaves 42.5 to 47.5 degrees; stray counts samples with a stray edge")
    return 1 if failed or not all(item["met"] for item in summaries) else 0


if __name__ == "__main__":
    sys.exit(main())
