"""Ring load study over temperature and process"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gotphase import oscillator

ROOT = Path(__file__).resolve().parent.parent
COMBINED = "libs.tech/combined"

PROCESSES = {"tt": ("nom", "nom", "typical__cap_typical"), "ss": ("high", "high", "high__cap_high"),
             "ff": ("low", "low", "low__cap_low")}
TEMPERATURES = (-40, 27, 125)
STUDY_VDD = 1.8
STUDY_CODE = 16

# Corners and codes of the bias range table
RANGE_CORNERS = (("ss", -40, 1.62), ("ss", 125, 1.62), ("ff", -40, 1.98))
RANGE_CODES = (0, 31)

ENABLE_AT = 0.1e-6
MEASURE_FROM = 2.3e-6
STOP = 3.4e-6
RING_PERIODS = 4

NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def mos(name, drain, gate, source, model, width, length):
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} VSS {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def pair_load(model, width, lengths):
    """A symmetric load: a diode stack beside an equal stack on VBL."""
    def build(node, suffix):
        lines = []
        for role, gate in (("dio", node), ("vbl", "VBL")):
            top = node
            for index, length in enumerate(lengths):
                tag = "" if len(lengths) == 1 else "ab"[index]
                bottom = "VSS" if index == len(lengths) - 1 else f"n{role}{tag}{suffix}"
                lines.append(mos(f"x{role}{tag}{suffix}", top, gate, bottom, model, width, length))
                top = bottom
        return lines
    return build


def shunted(load, length):
    """A load with a res_high_po of RSW's width in parallel."""
    def build(node, suffix):
        return load(node, suffix) + [f"xsh{suffix} {node} VSS VSS sky130_fd_pr__res_high_po w=0.69 l={length:g}"]
    return build


LOADS = {
    "first cut": lambda node, suffix: [mos(f"xdio{suffix}", node, node, "VSS", LVT, 2, 5.5),
                                       mos(f"xvbl{suffix}", node, "VBL", "VSS", LVT, 1, 12.5)],
    "native stack 8+2": pair_load(NATIVE, 1, (8, 2)),
    "native stack 7+2": pair_load(NATIVE, 1, (7, 2)),
    "native stack 16+2, shunt": shunted(pair_load(NATIVE, 1, (16, 2)), 550),
}

LOAD_LINE = re.compile(r"(?m)^x(dio|vbl|sh)\w*\s.*\n")


def ring_cell(load):
    """gp_ring with its load devices replaced, stage by stage."""
    text = LOAD_LINE.sub("", (ROOT / "cells/gp_ring.sp").read_text())
    for stage in range(4):
        for side in "pn":
            node = f"O{stage}{side.upper()}"
            anchor = re.search(rf"(?m)^xin{'p' if side == 'n' else 'n'}{stage}\s.*\n", text)
            block = "".join(line + "\n" for line in load(node, f"{stage}{side}"))
            text = text[:anchor.end()] + block + text[anchor.end():]
    return text


def replica_cell(load):
    """gp_replica_bias with its load devices replaced."""
    text = LOAD_LINE.sub("", (ROOT / "cells/gp_replica_bias.sp").read_text())
    anchor = re.search(r"(?m)^xin\s.*\n", text)
    block = "".join(line + "\n" for line in load("VREP", ""))
    return text[:anchor.end()] + block + text[anchor.end():]


def header(process, temp, vdd):
    """Model and corner lines, as sign-off writes them."""
    fet = process
    res, cap, rescap = PROCESSES[process]
    base = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/{COMBINED}"
    models = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
    lines = [f"* study corner {process}, {vdd} V, {temp} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {base}/continuous/parameters_{kind}.spice"
              for kind in (f"fet_{fet}", f"res_{res}", f"cap_{cap}")]
    lines += [f".include {base}/continuous/models_{name}.spice" for name in models]
    lines += [f".include {base}/corners/{process}.spice", f".include {base}/corners/{process}/specialized_cells.spice",
              f".include {base}/rescap/res_{rescap}.spice", f".include {base}/rescap/res_{rescap}__lin.spice",
              ".option reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def deck(process, temp, vdd, code, converters):
    """gp_oscillator at one point, with or without its four converters."""
    converter_lines = oscillator.CONVERTERS if converters else ""
    stimulus = oscillator.stimulus(ENABLE_AT).replace(".param code=16", f".param code={code}")
    half = vdd / 2
    return f"""* load study point
.include header.spice
.include {ROOT}/cells/gp_bias.sp
.include gp_replica_bias.sp
.include gp_ring.sp
.include {ROOT}/cells/gp_d2s.sp
.include {ROOT}/cells/gotphase.sp
{stimulus}
xosc vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbp vbl rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_oscillator
{converter_lines}
.control
set num_threads=1
save v(o0p) v(o0n) v(vbl) v(rdy) v(xosc.xreplica.ota) v(xosc.xreplica.mirp) v(xosc.isw) v(xosc.vrep)
tran 1n {STOP} 0 1n
let tfirst = -1
let tlast = -1
let trdy = -1
meas tran tfirst when v(o0p)=v(o0n) rise=1 td={MEASURE_FROM}
meas tran tlast when v(o0p)=v(o0n) rise={RING_PERIODS + 1} td={MEASURE_FROM}
meas tran trdy when v(rdy)={half} rise=1
meas tran vbl_v avg v(vbl) from={STOP - 0.3e-6} to={STOP}
meas tran vblearly avg v(vbl) from={MEASURE_FROM - 0.3e-6} to={MEASURE_FROM}
meas tran tail_v avg v(xosc.xreplica.ota) from={STOP - 0.3e-6} to={STOP}
meas tran mirror_v avg v(xosc.xreplica.mirp) from={STOP - 0.3e-6} to={STOP}
meas tran vref_v avg v(xosc.isw) from={STOP - 0.3e-6} to={STOP}
meas tran vrep_v avg v(xosc.vrep) from={STOP - 0.3e-6} to={STOP}
meas tran high_v max v(o0p) from={MEASURE_FROM} to={STOP}
meas tran low_v min v(o0p) from={MEASURE_FROM} to={STOP}
let fout_mhz = 0
if tfirst > 0 & tlast > tfirst
  let fout_mhz = {RING_PERIODS / 2} / (tlast - tfirst) / 1e6
end
let rdy_us = -1
if trdy > 0
  let rdy_us = (trdy - {ENABLE_AT}) * 1e6
end
let vbl_drift_mv = abs(vbl_v - vblearly) * 1000
print fout_mhz rdy_us vbl_v vbl_drift_mv tail_v mirror_v vref_v vrep_v high_v low_v
.endc
.end
"""


def run(job):
    """Simulate one point in its own folder and return its figures."""
    folder, load, process, temp, vdd, code, converters = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temp, vdd))
    (folder / "gp_ring.sp").write_text(ring_cell(LOADS[load]))
    (folder / "gp_replica_bias.sp").write_text(replica_cell(LOADS[load]))
    try:
        log = oscillator.run_ngspice(deck(process, temp, vdd, code, converters), folder, "point")
    except oscillator.RunError as error:
        print(f"loadstudy: {folder.name}: {error}", file=sys.stderr)
        return job, None
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
    print(f"loadstudy: {folder.name}: {figures.get('fout_mhz', 0):.4f} MHz", file=sys.stderr)
    return job, figures


def slug(*parts):
    return "_".join(str(part) for part in parts).replace(" ", "").replace(",", "").replace("+", "p").replace("-", "n")


def drift_table(results, loads):
    """Frequency change over temperature for each load, process and converter setting."""
    lines = ["| Load | Converters | tt | ss | ff |", "|---|---|---|---|---|"]
    for load in loads:
        for converters in (True, False):
            cells = []
            for process in PROCESSES:
                values = [results.get((load, process, temp, STUDY_VDD, STUDY_CODE, converters)) for temp in TEMPERATURES]
                if any(value is None or value.get("fout_mhz", 0) <= 0 for value in values):
                    cells.append("failed")
                    continue
                frequencies = [value["fout_mhz"] for value in values]
                reference = frequencies[TEMPERATURES.index(27)]
                change = 100 * (max(frequencies) - min(frequencies)) / reference
                cells.append(f"{change:.2f}% ({frequencies[0]:.3f} / {reference:.3f} / {frequencies[2]:.3f} MHz)")
            lines.append(f"| {load} | {'on' if converters else 'off'} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def range_table(results, loads):
    """OTA tail and mirror, VBL (the OTA output) and RDY at the extreme corners and codes."""
    lines = ["| Load | Corner | Code | OTA tail (V) | OTA mirror (V) | VBL (V) | VREP - VREF (mV) | RDY after enable (us) | fout (MHz) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for load in loads:
        for process, temp, vdd in RANGE_CORNERS:
            for code in RANGE_CODES:
                value = results.get((load, process, temp, vdd, code, True))
                corner = f"{process} {temp} C {vdd} V"
                if value is None:
                    lines.append(f"| {load} | {corner} | {code} | failed | | | | | |")
                    continue
                rdy = f"{value['rdy_us']:.2f}" if value["rdy_us"] > 0 else "never"
                lines.append(f"| {load} | {corner} | {code} | {value['tail_v']:.3f} | {value['mirror_v']:.3f} | {value['vbl_v']:.3f} | "
                             f"{1000 * (value['vrep_v'] - value['vref_v']):.1f} | {rdy} | {value['fout_mhz']:.3f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/loadstudy", help="run folder")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--load", action="append", choices=sorted(LOADS), help="study these loads only")
    arguments = parser.parse_args()
    loads = arguments.load or list(LOADS)
    out = Path(arguments.out)

    # List every point
    jobs = []
    for load in loads:
        for process in PROCESSES:
            for temp in TEMPERATURES:
                for converters in (True, False):
                    jobs.append((load, process, temp, STUDY_VDD, STUDY_CODE, converters))
        for process, temp, vdd in RANGE_CORNERS:
            for code in RANGE_CODES:
                jobs.append((load, process, temp, vdd, code, True))
    print(f"loadstudy: {len(jobs)} points, {arguments.jobs} at a time", file=sys.stderr)

    # Run them, a bounded number at once
    work = [(out / slug(*job), *job) for job in jobs]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        done = list(pool.map(run, work))
    results = {tuple(job[1:]): figures for job, figures in done}

    # Print the tables
    report = ("Frequency change from -40 to 125 C, code 16, 1.8 V (f at -40 / 27 / 125 C)\n\n"
              + drift_table(results, loads)
              + "\n\nBias range at the extreme corners\n\n" + range_table(results, loads) + "\n")
    (out / "table.md").write_text(report)
    print(report)
    failed = sum(1 for figures in results.values() if figures is None)
    if failed:
        print(f"loadstudy: {failed} points failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
